* switch_refn: written by orchardcells.schematic.switches from orchardcells/sizing/switches.toml, do not edit

.SUBCKT switch_refn
+ A B GATE GATE_BAR VSS 

xmn_switch
+ B GATE A VSS 
+ sg13_hv_nmos
+ w='2u' l='0.45u' ng='1' m='1' 

xmn_dummy
+ B GATE_BAR B VSS 
+ sg13_hv_nmos
+ w='1u' l='0.45u' ng='1' m='1' 

.ENDS
