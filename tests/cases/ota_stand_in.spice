* bias and ota stand-ins for the OTA bench tests, ideal elements set by global .param values
*
* PARAMS
* gain_db          differential DC gain, dB
* gm               first-stage transconductance at the nominal tail current, S
* second_gain      DC gain of the second stage, V/V
* pole1_hz         first-stage pole, Hz
* pole2_hz         second pole, Hz
* pole3_hz         third pole, Hz; 1e12 leaves it out of every sweep
* offset_v         input offset, V
* drop_high_db     gain drop with the differential output at +1.5 V or above, dB
* drop_low_db      gain drop with the differential output at -1.5 V or below, dB
* cm_gain_db       DC gain of the common-mode loop, dB
* cm_pole_hz       pole of the CMFB error amplifier, Hz
* cm_offset_v      input offset of the CMFB error amplifier, V
* output_ohms      output resistance of a side, Ohm
* output_floor     lowest output of a side, V
* output_ceiling   highest output of a side, V
* supply_dm        input-referred differential supply gain, V/V
* supply_cm        supply gain to each output before the CMFB acts, V/V
* cm_to_dm         input-referred gain from the input common mode to the differential input, V/V

.subckt bias VDD VSS ITAIL ILOAD ICMFB IPLOAD VCN VCP
itail VDD ITAIL 10u
iload VDD ILOAD 10u
icmfb VDD ICMFB 5u
ipload IPLOAD VSS 5u
bvcn VCN VSS V = 1.5
bvcp VCP VSS V = v(VDD, VSS) - 1.5

* INNER NETS THAT THE BENCHES HINT
* KLU takes a .nodeset only on a node with a matrix entry of its own, which a net driven by a
* voltage source alone lacks, so the hinted source outputs carry 1 MOhm as well
rvcn VCN VSS 1meg
rvcp VCP VSS 1meg
rng ng VSS 1meg
rpg pg VSS 1meg
rsu su VSS 1meg
.ends

.subckt ota VDD VSS INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN ITAIL ILOAD ICMFB IPLOAD
.param stage1_r = {10 ** (gain_db / 20) / (second_gain * gm)}
.param cm_amplifier = {10 ** ((cm_gain_db - gain_db) / 20)}

* BIAS INPUTS
* Each input sits at 1.0 V with the stand-in bias's current (IPLOAD 1.1 V below VDD)
ritail ITAIL VSS 100k
riload ILOAD VSS 100k
ricmfb ICMFB VSS 200k
ripload VDD IPLOAD 220k

* PAIR SOURCE
btail tail VSS V = (v(INP, VSS) + v(INN, VSS)) / 2 - 0.9

* OUTPUT LEVEL FOR THE GAIN DROP
* A 1e9 s time constant passes the operating point and nothing of the ac sweeps
bheld_drive held_drive VSS V = v(OUTP, OUTN)
rheld held_drive held 1g
cheld held VSS 1
bdrop drop VSS V = pow(10, -(drop_high_db * min(1, max(0, v(held, VSS) / 1.5))
+ + drop_low_db * min(1, max(0, -v(held, VSS) / 1.5))) / 20)

* FIRST STAGE
* gm follows the tail current, so an open ITAIL leaves no gain. CMFB_IN moves both loads alike.
* The first stage and the CMFB output rest 0.95 V below VDD, where the benches hint the cell's O1P,
* O1N and CMFB nets. A hint 0.1 V away puts the second stage in its clip when Newton starts, and
* loopgain then falls back on a transient for some settings.
brest rest VSS V = v(VDD, VSS) - 0.95
bpair_p VSS o1p I = -gm / 2 * v(ITAIL, VSS) * v(drop, VSS) * (v(INP, INN) + offset_v + supply_dm * v(VDD, VSS) + cm_to_dm * (v(INP, VSS) + v(INN, VSS)) / 2) - gm * (v(CMFB_IN, VSS) - v(VDD, VSS) + 0.95)
bpair_n VSS o1n I = gm / 2 * v(ITAIL, VSS) * v(drop, VSS) * (v(INP, INN) + offset_v + supply_dm * v(VDD, VSS) + cm_to_dm * (v(INP, VSS) + v(INN, VSS)) / 2) - gm * (v(CMFB_IN, VSS) - v(VDD, VSS) + 0.95)
ro1p o1p rest {stage1_r}
ro1n o1n rest {stage1_r}
co1p o1p VSS {1 / (2 * 3.14159265 * pole1_hz * stage1_r)}
co1n o1n VSS {1 / (2 * 3.14159265 * pole1_hz * stage1_r)}

* SECOND AND THIRD POLES
bsecond_p second_drive_p VSS V = v(o1p, VSS)
bsecond_n second_drive_n VSS V = v(o1n, VSS)
rsecond_p second_drive_p second_p 1k
rsecond_n second_drive_n second_n 1k
csecond_p second_p VSS {1 / (2 * 3.14159265 * pole2_hz * 1k)}
csecond_n second_n VSS {1 / (2 * 3.14159265 * pole2_hz * 1k)}
bthird_p third_drive_p VSS V = v(second_p, VSS)
bthird_n third_drive_n VSS V = v(second_n, VSS)
rthird_p third_drive_p third_p 1k
rthird_n third_drive_n third_n 1k
cthird_p third_p VSS {1 / (2 * 3.14159265 * pole3_hz * 1k)}
cthird_n third_n VSS {1 / (2 * 3.14159265 * pole3_hz * 1k)}

* INVERTING SECOND STAGE
* Each side is a current source across its output resistance. Behind a voltage source the 1 Ohm
* carries a current that is zero but for rounding, and with the benches' hint on the outputs
* Newton fails on it at ngspice's default 1 pA current tolerance.
boutp VSS OUTP I = min(output_ceiling, max(output_floor, v(VCM, VSS) + second_gain * v(rest, third_p) + supply_cm * v(VDD, VSS))) / output_ohms
boutn VSS OUTN I = min(output_ceiling, max(output_floor, v(VCM, VSS) + second_gain * v(rest, third_n) + supply_cm * v(VDD, VSS))) / output_ohms
routp OUTP VSS {output_ohms}
routn OUTN VSS {output_ohms}

* CMFB ERROR AMPLIFIER
* SENSE is the outputs' mean, as in the cell. The amplifier is inverting, with its own pole.
bsense sense VSS V = (v(OUTP, VSS) + v(OUTN, VSS)) / 2
berror error_drive VSS V = -cm_amplifier * (v(sense, VCM) - cm_offset_v)
rerror error_drive error 1k
cerror error VSS {1 / (2 * 3.14159265 * cm_pole_hz * 1k)}
bcmfb CMFB_OUT VSS V = v(VDD, VSS) - 0.95 + v(error, VSS)

* INNER NETS THAT THE BENCHES HINT
* The source outputs carry 1 MOhm for KLU, as in the bias stand-in
rtail tail VSS 1meg
rsense sense VSS 1meg
rcmfb_out CMFB_OUT VSS 1meg
rtgate tgate VSS 1meg
rtailm tailm VSS 1meg
rctail ctail VSS 1meg
rcref cref VSS 1meg
rzp zp VSS 1meg
rzn zn VSS 1meg
.ends
