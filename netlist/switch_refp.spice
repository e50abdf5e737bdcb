* switch_refp: written by orchardcells.schematic.switches from orchardcells/sizing/switches.toml, do not edit

.SUBCKT switch_refp
+ A B GATE GATE_BAR VDD 

xmp_switch
+ B GATE A VDD 
+ sg13_hv_pmos
+ w='4u' l='0.45u' ng='1' m='1' 

xmp_dummy
+ B GATE_BAR B VDD 
+ sg13_hv_pmos
+ w='2u' l='0.45u' ng='1' m='1' 

.ENDS
