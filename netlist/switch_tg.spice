* switch_tg: written by orchardcells.schematic.switches from orchardcells/sizing/switches.toml, do not edit

.SUBCKT switch_tg
+ A B NGATE PGATE VDD VSS 

xmn_switch
+ B NGATE A VSS 
+ sg13_hv_nmos
+ w='2u' l='0.45u' ng='1' m='1' 

xmn_dummy
+ B PGATE B VSS 
+ sg13_hv_nmos
+ w='1u' l='0.45u' ng='1' m='1' 

xmp_switch
+ B PGATE A VDD 
+ sg13_hv_pmos
+ w='4u' l='0.45u' ng='1' m='1' 

xmp_dummy
+ B NGATE B VDD 
+ sg13_hv_pmos
+ w='2u' l='0.45u' ng='1' m='1' 

.ENDS
