* ota_bench: written by orchardcells.schematic.network from orchardcells/sizing/modulator.toml, do not edit

.SUBCKT network_cs
+ PLUS MINUS 

xc
+ PLUS MINUS 
+ cap_cmim
+ w='12.86u' l='12.86u' m='4' 

.ENDS


.SUBCKT network_ci
+ PLUS MINUS 

xc
+ PLUS MINUS 
+ cap_cmim
+ w='12.86u' l='12.86u' m='16' 

.ENDS


.SUBCKT network_wiring
+ PLUS MINUS 

xc
+ PLUS MINUS 
+ cap_cmim
+ w='10.59u' l='10.59u' m='1' 

.ENDS


.SUBCKT network_load
+ PLUS MINUS 

xc
+ PLUS MINUS 
+ cap_cmim
+ w='18.2u' l='18.2u' m='1' 

.ENDS


.param refp_v=2.4
.param refn_v=0.9
.param common_mode_v=1.65
