* bias: written by orchardcells.schematic.bias from orchardcells/sizing/bias.toml, do not edit

.SUBCKT bias
+ VDD VSS ITAIL ILOAD ICMFB IPLOAD VCN VCP 

xmp_core_left_0
+ MP_CORE_LEFT PG VDD VDD 
+ sg13_hv_pmos
+ w='4u' l='2u' ng='2' m='1' 

xmpc_core_left_0
+ NG VCP MP_CORE_LEFT VDD 
+ sg13_hv_pmos
+ w='4u' l='1u' ng='2' m='1' 

xmp_core_left_1
+ MP_CORE_LEFT PG VDD VDD 
+ sg13_hv_pmos
+ w='4u' l='2u' ng='2' m='1' 

xmpc_core_left_1
+ NG VCP MP_CORE_LEFT VDD 
+ sg13_hv_pmos
+ w='4u' l='1u' ng='2' m='1' 

xmp_core_right_0
+ MP_CORE_RIGHT PG VDD VDD 
+ sg13_hv_pmos
+ w='4u' l='2u' ng='2' m='1' 

xmpc_core_right_0
+ PG VCP MP_CORE_RIGHT VDD 
+ sg13_hv_pmos
+ w='4u' l='1u' ng='2' m='1' 

xmp_core_right_1
+ MP_CORE_RIGHT PG VDD VDD 
+ sg13_hv_pmos
+ w='4u' l='2u' ng='2' m='1' 

xmpc_core_right_1
+ PG VCP MP_CORE_RIGHT VDD 
+ sg13_hv_pmos
+ w='4u' l='1u' ng='2' m='1' 

xmp_cascode_bias_0
+ MP_CASCODE_BIAS PG VDD VDD 
+ sg13_hv_pmos
+ w='4u' l='2u' ng='2' m='1' 

xmpc_cascode_bias_0
+ VCN VCP MP_CASCODE_BIAS VDD 
+ sg13_hv_pmos
+ w='4u' l='1u' ng='2' m='1' 

xmp_tail_0
+ MP_TAIL PG VDD VDD 
+ sg13_hv_pmos
+ w='4u' l='2u' ng='2' m='1' 

xmpc_tail_0
+ ITAIL VCP MP_TAIL VDD 
+ sg13_hv_pmos
+ w='4u' l='1u' ng='2' m='1' 

xmp_tail_1
+ MP_TAIL PG VDD VDD 
+ sg13_hv_pmos
+ w='4u' l='2u' ng='2' m='1' 

xmpc_tail_1
+ ITAIL VCP MP_TAIL VDD 
+ sg13_hv_pmos
+ w='4u' l='1u' ng='2' m='1' 

xmp_load_0
+ MP_LOAD PG VDD VDD 
+ sg13_hv_pmos
+ w='4u' l='2u' ng='2' m='1' 

xmpc_load_0
+ ILOAD VCP MP_LOAD VDD 
+ sg13_hv_pmos
+ w='4u' l='1u' ng='2' m='1' 

xmp_load_1
+ MP_LOAD PG VDD VDD 
+ sg13_hv_pmos
+ w='4u' l='2u' ng='2' m='1' 

xmpc_load_1
+ ILOAD VCP MP_LOAD VDD 
+ sg13_hv_pmos
+ w='4u' l='1u' ng='2' m='1' 

xmp_cmfb_0
+ MP_CMFB PG VDD VDD 
+ sg13_hv_pmos
+ w='4u' l='2u' ng='2' m='1' 

xmpc_cmfb_0
+ ICMFB VCP MP_CMFB VDD 
+ sg13_hv_pmos
+ w='4u' l='1u' ng='2' m='1' 

xmn_core_left_0
+ MN_CORE_LEFT NG VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmnc_core_left_0
+ NG VCN MN_CORE_LEFT VSS 
+ sg13_hv_nmos
+ w='2u' l='1u' ng='2' m='1' 

xmn_core_left_1
+ MN_CORE_LEFT NG VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmnc_core_left_1
+ NG VCN MN_CORE_LEFT VSS 
+ sg13_hv_nmos
+ w='2u' l='1u' ng='2' m='1' 

xmn_core_right_0
+ MN_CORE_RIGHT NG NR VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmnc_core_right_0
+ PG VCN MN_CORE_RIGHT VSS 
+ sg13_hv_nmos
+ w='2u' l='1u' ng='2' m='1' 

xmn_core_right_1
+ MN_CORE_RIGHT NG NR VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmnc_core_right_1
+ PG VCN MN_CORE_RIGHT VSS 
+ sg13_hv_nmos
+ w='2u' l='1u' ng='2' m='1' 

xmn_core_right_2
+ MN_CORE_RIGHT NG NR VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmnc_core_right_2
+ PG VCN MN_CORE_RIGHT VSS 
+ sg13_hv_nmos
+ w='2u' l='1u' ng='2' m='1' 

xmn_core_right_3
+ MN_CORE_RIGHT NG NR VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmnc_core_right_3
+ PG VCN MN_CORE_RIGHT VSS 
+ sg13_hv_nmos
+ w='2u' l='1u' ng='2' m='1' 

xmn_core_right_4
+ MN_CORE_RIGHT NG NR VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmnc_core_right_4
+ PG VCN MN_CORE_RIGHT VSS 
+ sg13_hv_nmos
+ w='2u' l='1u' ng='2' m='1' 

xmn_core_right_5
+ MN_CORE_RIGHT NG NR VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmnc_core_right_5
+ PG VCN MN_CORE_RIGHT VSS 
+ sg13_hv_nmos
+ w='2u' l='1u' ng='2' m='1' 

xmn_core_right_6
+ MN_CORE_RIGHT NG NR VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmnc_core_right_6
+ PG VCN MN_CORE_RIGHT VSS 
+ sg13_hv_nmos
+ w='2u' l='1u' ng='2' m='1' 

xmn_core_right_7
+ MN_CORE_RIGHT NG NR VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmnc_core_right_7
+ PG VCN MN_CORE_RIGHT VSS 
+ sg13_hv_nmos
+ w='2u' l='1u' ng='2' m='1' 

xmn_pload_0
+ MN_PLOAD NG VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmnc_pload_0
+ IPLOAD VCN MN_PLOAD VSS 
+ sg13_hv_nmos
+ w='2u' l='1u' ng='2' m='1' 

xmn_vcn_diode
+ VCN VCN VSS VSS 
+ sg13_hv_nmos
+ w='0.5u' l='8u' ng='1' m='1' 

xmn_vcp_sink
+ VCP VCN VSS VSS 
+ sg13_hv_nmos
+ w='0.5u' l='8u' ng='1' m='1' 

xmp_vcp_diode
+ VCP VCP VDD VDD 
+ sg13_hv_pmos
+ w='1u' l='4u' ng='1' m='1' 

xr_core_0
+ NR R1 VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xr_core_1
+ R1 R2 VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xr_core_2
+ R2 R3 VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xr_core_3
+ R3 R4 VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xr_core_4
+ R4 R5 VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xr_core_5
+ R5 R6 VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xr_core_6
+ R6 R7 VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xr_core_7
+ R7 VSS VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xmp_startup_pullup
+ SU VSS VDD VDD 
+ sg13_hv_pmos
+ w='0.3u' l='10u' ng='1' m='1' 

xmn_startup_sense
+ SU NG VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xmn_startup_inject_pg
+ PG SU VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='1u' ng='1' m='1' 

xmn_startup_inject_vcp
+ VCP SU VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='1u' ng='1' m='1' 

.ENDS
