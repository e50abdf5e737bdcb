* cap_array: written by orchardcells.schematic.cap_array from orchardcells/sizing/modulator.toml, do not edit

.SUBCKT cap_array
+ T_CS_P T_CS_N T_CI_P T_CI_N B_CS_P B_CS_N B_CI_P B_CI_N DUMMY 

xc_cs_p
+ T_CS_P B_CS_P 
+ cap_cmim
+ w='12.86u' l='12.86u' m='4' 

xc_cs_n
+ T_CS_N B_CS_N 
+ cap_cmim
+ w='12.86u' l='12.86u' m='4' 

xc_ci_p
+ T_CI_P B_CI_P 
+ cap_cmim
+ w='12.86u' l='12.86u' m='16' 

xc_ci_n
+ T_CI_N B_CI_N 
+ cap_cmim
+ w='12.86u' l='12.86u' m='16' 

.ENDS
