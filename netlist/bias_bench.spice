* bias_core_resistor: written by orchardcells.schematic.bias from orchardcells/sizing/bias.toml, do not edit

.SUBCKT bias_core_resistor
+ TOP BOTTOM 

xr_core_0
+ TOP R1 BOTTOM 
+ rppd
+ w='1u' l='10u' m='1' 

xr_core_1
+ R1 R2 BOTTOM 
+ rppd
+ w='1u' l='10u' m='1' 

xr_core_2
+ R2 R3 BOTTOM 
+ rppd
+ w='1u' l='10u' m='1' 

xr_core_3
+ R3 R4 BOTTOM 
+ rppd
+ w='1u' l='10u' m='1' 

xr_core_4
+ R4 R5 BOTTOM 
+ rppd
+ w='1u' l='10u' m='1' 

xr_core_5
+ R5 R6 BOTTOM 
+ rppd
+ w='1u' l='10u' m='1' 

xr_core_6
+ R6 R7 BOTTOM 
+ rppd
+ w='1u' l='10u' m='1' 

xr_core_7
+ R7 BOTTOM BOTTOM 
+ rppd
+ w='1u' l='10u' m='1' 

.ENDS

.csparam tail_ratio=1
.csparam load_ratio=1
.csparam cmfb_ratio=0.5
.csparam pload_ratio=0.5
