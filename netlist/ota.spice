* ota: written by orchardcells.schematic.ota from orchardcells/sizing/ota.toml, do not edit

.SUBCKT ota
+ VDD VSS INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN ITAIL ILOAD ICMFB IPLOAD 

xr_tail_bias_0
+ ITAIL R_TAIL_BIAS_1 VSS 
+ rppd
+ w='0.5u' l='20u' m='1' 

xr_tail_bias_1
+ R_TAIL_BIAS_1 R_TAIL_BIAS_2 VSS 
+ rppd
+ w='0.5u' l='20u' m='1' 

xr_tail_bias_2
+ R_TAIL_BIAS_2 R_TAIL_BIAS_3 VSS 
+ rppd
+ w='0.5u' l='20u' m='1' 

xr_tail_bias_3
+ R_TAIL_BIAS_3 R_TAIL_BIAS_4 VSS 
+ rppd
+ w='0.5u' l='20u' m='1' 

xr_tail_bias_4
+ R_TAIL_BIAS_4 R_TAIL_BIAS_5 VSS 
+ rppd
+ w='0.5u' l='20u' m='1' 

xr_tail_bias_5
+ R_TAIL_BIAS_5 R_TAIL_BIAS_6 VSS 
+ rppd
+ w='0.5u' l='20u' m='1' 

xr_tail_bias_6
+ R_TAIL_BIAS_6 R_TAIL_BIAS_7 VSS 
+ rppd
+ w='0.5u' l='20u' m='1' 

xr_tail_bias_7
+ R_TAIL_BIAS_7 R_TAIL_BIAS_8 VSS 
+ rppd
+ w='0.5u' l='20u' m='1' 

xr_tail_bias_8
+ R_TAIL_BIAS_8 R_TAIL_BIAS_9 VSS 
+ rppd
+ w='0.5u' l='20u' m='1' 

xr_tail_bias_9
+ R_TAIL_BIAS_9 TGATE VSS 
+ rppd
+ w='0.5u' l='20u' m='1' 

xmn_tail_diode_0
+ TGATE TGATE VSS VSS 
+ sg13_hv_nmos
+ w='8u' l='2u' ng='4' m='1' 

xmn_tail_diode_1
+ TGATE TGATE VSS VSS 
+ sg13_hv_nmos
+ w='8u' l='2u' ng='4' m='1' 

xmn_tail_0
+ TAILM TGATE VSS VSS 
+ sg13_hv_nmos
+ w='8u' l='2u' ng='4' m='1' 

xmn_tail_1
+ TAILM TGATE VSS VSS 
+ sg13_hv_nmos
+ w='8u' l='2u' ng='4' m='1' 

xmn_tail_2
+ TAILM TGATE VSS VSS 
+ sg13_hv_nmos
+ w='8u' l='2u' ng='4' m='1' 

xmn_tail_3
+ TAILM TGATE VSS VSS 
+ sg13_hv_nmos
+ w='8u' l='2u' ng='4' m='1' 

xmn_tail_4
+ TAILM TGATE VSS VSS 
+ sg13_hv_nmos
+ w='8u' l='2u' ng='4' m='1' 

xmn_tail_5
+ TAILM TGATE VSS VSS 
+ sg13_hv_nmos
+ w='8u' l='2u' ng='4' m='1' 

xmn_tail_cascode_0
+ TAIL ITAIL TAILM VSS 
+ sg13_hv_nmos
+ w='8u' l='2u' ng='4' m='1' 

xmn_tail_cascode_1
+ TAIL ITAIL TAILM VSS 
+ sg13_hv_nmos
+ w='8u' l='2u' ng='4' m='1' 

xmn_tail_cascode_2
+ TAIL ITAIL TAILM VSS 
+ sg13_hv_nmos
+ w='8u' l='2u' ng='4' m='1' 

xmn_tail_cascode_3
+ TAIL ITAIL TAILM VSS 
+ sg13_hv_nmos
+ w='8u' l='2u' ng='4' m='1' 

xmn_tail_cascode_4
+ TAIL ITAIL TAILM VSS 
+ sg13_hv_nmos
+ w='8u' l='2u' ng='4' m='1' 

xmn_tail_cascode_5
+ TAIL ITAIL TAILM VSS 
+ sg13_hv_nmos
+ w='8u' l='2u' ng='4' m='1' 

xmp_pload_diode_0
+ IPLOAD IPLOAD VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

xmp_pload_diode_1
+ IPLOAD IPLOAD VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_pair_p_0
+ O1P INP TAIL VSS 
+ sg13_hv_nmos
+ w='5u' l='2u' ng='2' m='1' 

xmn_pair_p_1
+ O1P INP TAIL VSS 
+ sg13_hv_nmos
+ w='5u' l='2u' ng='2' m='1' 

xmn_pair_p_2
+ O1P INP TAIL VSS 
+ sg13_hv_nmos
+ w='5u' l='2u' ng='2' m='1' 

xmn_pair_p_3
+ O1P INP TAIL VSS 
+ sg13_hv_nmos
+ w='5u' l='2u' ng='2' m='1' 

xmp_fixed_load_p_0
+ O1P IPLOAD VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

xmp_fixed_load_p_1
+ O1P IPLOAD VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

xmp_fixed_load_p_2
+ O1P IPLOAD VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

xmp_cmfb_load_p_0
+ O1P CMFB_IN VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

xmp_cmfb_load_p_1
+ O1P CMFB_IN VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

xmp_cmfb_load_p_2
+ O1P CMFB_IN VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_pair_n_0
+ O1N INN TAIL VSS 
+ sg13_hv_nmos
+ w='5u' l='2u' ng='2' m='1' 

xmn_pair_n_1
+ O1N INN TAIL VSS 
+ sg13_hv_nmos
+ w='5u' l='2u' ng='2' m='1' 

xmn_pair_n_2
+ O1N INN TAIL VSS 
+ sg13_hv_nmos
+ w='5u' l='2u' ng='2' m='1' 

xmn_pair_n_3
+ O1N INN TAIL VSS 
+ sg13_hv_nmos
+ w='5u' l='2u' ng='2' m='1' 

xmp_fixed_load_n_0
+ O1N IPLOAD VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

xmp_fixed_load_n_1
+ O1N IPLOAD VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

xmp_fixed_load_n_2
+ O1N IPLOAD VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

xmp_cmfb_load_n_0
+ O1N CMFB_IN VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

xmp_cmfb_load_n_1
+ O1N CMFB_IN VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

xmp_cmfb_load_n_2
+ O1N CMFB_IN VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_diode_0
+ ILOAD ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_p_0
+ OUTP ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_p_1
+ OUTP ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_p_2
+ OUTP ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_p_3
+ OUTP ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_p_4
+ OUTP ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_p_5
+ OUTP ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_p_6
+ OUTP ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_p_7
+ OUTP ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_p_8
+ OUTP ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_p_9
+ OUTP ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_p_10
+ OUTP ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_p_11
+ OUTP ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_p_12
+ OUTP ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_p_13
+ OUTP ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_p_14
+ OUTP ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_p_15
+ OUTP ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmp_driver_p_0
+ OUTP O1P VDD VDD 
+ sg13_hv_pmos
+ w='10u' l='1u' ng='4' m='1' 

xmp_driver_p_1
+ OUTP O1P VDD VDD 
+ sg13_hv_pmos
+ w='10u' l='1u' ng='4' m='1' 

xr_null_p_0
+ O1P R_NULL_P_1 VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xr_null_p_1
+ R_NULL_P_1 R_NULL_P_2 VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xr_null_p_2
+ R_NULL_P_2 R_NULL_P_3 VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xr_null_p_3
+ R_NULL_P_3 R_NULL_P_4 VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xr_null_p_4
+ R_NULL_P_4 ZP VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xc_miller_p_0
+ ZP OUTP 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_p_1
+ ZP OUTP 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_p_2
+ ZP OUTP 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_p_3
+ ZP OUTP 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_p_4
+ ZP OUTP 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_p_5
+ ZP OUTP 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_p_6
+ ZP OUTP 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_p_7
+ ZP OUTP 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_p_8
+ ZP OUTP 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_p_9
+ ZP OUTP 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xmn_load_n_0
+ OUTN ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_n_1
+ OUTN ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_n_2
+ OUTN ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_n_3
+ OUTN ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_n_4
+ OUTN ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_n_5
+ OUTN ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_n_6
+ OUTN ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_n_7
+ OUTN ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_n_8
+ OUTN ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_n_9
+ OUTN ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_n_10
+ OUTN ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_n_11
+ OUTN ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_n_12
+ OUTN ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_n_13
+ OUTN ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_n_14
+ OUTN ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_load_n_15
+ OUTN ILOAD VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmp_driver_n_0
+ OUTN O1N VDD VDD 
+ sg13_hv_pmos
+ w='10u' l='1u' ng='4' m='1' 

xmp_driver_n_1
+ OUTN O1N VDD VDD 
+ sg13_hv_pmos
+ w='10u' l='1u' ng='4' m='1' 

xr_null_n_0
+ O1N R_NULL_N_1 VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xr_null_n_1
+ R_NULL_N_1 R_NULL_N_2 VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xr_null_n_2
+ R_NULL_N_2 R_NULL_N_3 VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xr_null_n_3
+ R_NULL_N_3 R_NULL_N_4 VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xr_null_n_4
+ R_NULL_N_4 ZN VSS 
+ rppd
+ w='1u' l='10u' m='1' 

xc_miller_n_0
+ ZN OUTN 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_n_1
+ ZN OUTN 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_n_2
+ ZN OUTN 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_n_3
+ ZN OUTN 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_n_4
+ ZN OUTN 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_n_5
+ ZN OUTN 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_n_6
+ ZN OUTN 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_n_7
+ ZN OUTN 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_n_8
+ ZN OUTN 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_miller_n_9
+ ZN OUTN 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xr_sense_p_0
+ OUTP R_SENSE_P_1 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_1
+ R_SENSE_P_1 R_SENSE_P_2 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_2
+ R_SENSE_P_2 R_SENSE_P_3 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_3
+ R_SENSE_P_3 R_SENSE_P_4 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_4
+ R_SENSE_P_4 R_SENSE_P_5 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_5
+ R_SENSE_P_5 R_SENSE_P_6 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_6
+ R_SENSE_P_6 R_SENSE_P_7 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_7
+ R_SENSE_P_7 R_SENSE_P_8 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_8
+ R_SENSE_P_8 R_SENSE_P_9 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_9
+ R_SENSE_P_9 R_SENSE_P_10 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_10
+ R_SENSE_P_10 R_SENSE_P_11 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_11
+ R_SENSE_P_11 R_SENSE_P_12 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_12
+ R_SENSE_P_12 R_SENSE_P_13 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_13
+ R_SENSE_P_13 R_SENSE_P_14 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_14
+ R_SENSE_P_14 R_SENSE_P_15 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_15
+ R_SENSE_P_15 R_SENSE_P_16 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_16
+ R_SENSE_P_16 R_SENSE_P_17 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_17
+ R_SENSE_P_17 R_SENSE_P_18 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_18
+ R_SENSE_P_18 R_SENSE_P_19 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_19
+ R_SENSE_P_19 R_SENSE_P_20 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_p_20
+ R_SENSE_P_20 SENSE VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xc_shunt_p_0
+ SENSE OUTP 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_shunt_p_1
+ SENSE OUTP 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xr_sense_n_0
+ OUTN R_SENSE_N_1 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_1
+ R_SENSE_N_1 R_SENSE_N_2 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_2
+ R_SENSE_N_2 R_SENSE_N_3 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_3
+ R_SENSE_N_3 R_SENSE_N_4 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_4
+ R_SENSE_N_4 R_SENSE_N_5 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_5
+ R_SENSE_N_5 R_SENSE_N_6 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_6
+ R_SENSE_N_6 R_SENSE_N_7 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_7
+ R_SENSE_N_7 R_SENSE_N_8 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_8
+ R_SENSE_N_8 R_SENSE_N_9 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_9
+ R_SENSE_N_9 R_SENSE_N_10 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_10
+ R_SENSE_N_10 R_SENSE_N_11 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_11
+ R_SENSE_N_11 R_SENSE_N_12 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_12
+ R_SENSE_N_12 R_SENSE_N_13 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_13
+ R_SENSE_N_13 R_SENSE_N_14 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_14
+ R_SENSE_N_14 R_SENSE_N_15 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_15
+ R_SENSE_N_15 R_SENSE_N_16 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_16
+ R_SENSE_N_16 R_SENSE_N_17 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_17
+ R_SENSE_N_17 R_SENSE_N_18 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_18
+ R_SENSE_N_18 R_SENSE_N_19 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_19
+ R_SENSE_N_19 R_SENSE_N_20 VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xr_sense_n_20
+ R_SENSE_N_20 SENSE VSS 
+ rppd
+ w='0.5u' l='50u' m='1' 

xc_shunt_n_0
+ SENSE OUTN 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xc_shunt_n_1
+ SENSE OUTN 
+ cap_cmim
+ w='5.72u' l='5.72u' m='1' 

xmn_cmfb_diode_0
+ ICMFB ICMFB VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_cmfb_diode_1
+ ICMFB ICMFB VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_cmfb_tail_0
+ CTAIL ICMFB VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_cmfb_tail_1
+ CTAIL ICMFB VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_cmfb_tail_2
+ CTAIL ICMFB VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_cmfb_tail_3
+ CTAIL ICMFB VSS VSS 
+ sg13_hv_nmos
+ w='2u' l='2u' ng='2' m='1' 

xmn_cmfb_sense_0
+ CMFB_OUT SENSE CTAIL VSS 
+ sg13_hv_nmos
+ w='4u' l='2u' ng='2' m='1' 

xmn_cmfb_sense_1
+ CMFB_OUT SENSE CTAIL VSS 
+ sg13_hv_nmos
+ w='4u' l='2u' ng='2' m='1' 

xmn_cmfb_reference_0
+ CREF VCM CTAIL VSS 
+ sg13_hv_nmos
+ w='4u' l='2u' ng='2' m='1' 

xmn_cmfb_reference_1
+ CREF VCM CTAIL VSS 
+ sg13_hv_nmos
+ w='4u' l='2u' ng='2' m='1' 

xmp_cmfb_out_0
+ CMFB_OUT CMFB_OUT VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

xmp_cmfb_out_1
+ CMFB_OUT CMFB_OUT VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

xmp_cmfb_reference_0
+ CREF CREF VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

xmp_cmfb_reference_1
+ CREF CREF VDD VDD 
+ sg13_hv_pmos
+ w='2u' l='2u' ng='2' m='1' 

.ENDS
