* bias start-up under a 1 us and a 100 us supply ramp and from the zero-current state
* The reference instance starts from an operating point forced into conduction, so a core
* that stays off after a ramp is compared with the running current, not with its own leakage.

.include $ROOT/netlist/bias_bench.spice

* DEVICES UNDER TEST
xfast vdd_fast 0 tail_fast load_fast cmfb_fast pload_fast vcn_fast vcp_fast bias
xslow vdd_slow 0 tail_slow load_slow cmfb_slow pload_slow vcn_slow vcp_slow bias
xheld vdd_held 0 tail_held load_held cmfb_held pload_held vcn_held vcp_held bias
xref vdd_ref 0 tail_ref load_ref cmfb_ref pload_ref vcn_ref vcp_ref bias

* SUPPLIES
vfast vdd_fast 0 pwl(0 0 1u {vdd})
vslow vdd_slow 0 pwl(0 0 100u {vdd})
vheld vdd_held 0 {vdd}
vref vdd_ref 0 {vdd}

* OUTPUT LOADS AT THE OTA DIODE VOLTAGES
vtail_fast tail_fast 0 1.0
vload_fast load_fast 0 1.0
vcmfb_fast cmfb_fast 0 1.0
vpload_fast pload_fast 0 pwl(0 0 1u {vdd-1.1})
vtail_slow tail_slow 0 1.0
vload_slow load_slow 0 1.0
vcmfb_slow cmfb_slow 0 1.0
vpload_slow pload_slow 0 pwl(0 0 100u {vdd-1.1})
vtail_held tail_held 0 1.0
vload_held load_held 0 1.0
vcmfb_held cmfb_held 0 1.0
vpload_held pload_held 0 {vdd-1.1}
vtail_ref tail_ref 0 1.0
vload_ref load_ref 0 1.0
vcmfb_ref cmfb_ref 0 1.0
vpload_ref pload_ref 0 {vdd-1.1}

* CORE RESISTOR REPLICA
xreplica replica 0 bias_core_resistor
ireplica 0 replica 5u

* FORCED CONDUCTION OF THE REFERENCE
.nodeset v(xref.ng)=0.8 v(xref.pg)={vdd-1.0} v(vcn_ref)=1.5 v(vcp_ref)={vdd-1.5} v(xref.su)=0

* ZERO-CURRENT STATE OF THE HELD INSTANCE
* Hold it in the operating point only and release it at t = 0, with VDD already full. Keep
* uic off, since uic would step every extracted VDD piece from 0 V and that edge alone may
* start the core. SU is left to the operating point, where the pull-up takes it to VDD.
.ic v(xheld.ng)=0 v(xheld.pg)={vdd} v(vcp_held)={vdd}

.control
set num_threads=1
tran 20n 160u
let resistance = v(replica)[0] / 5u
let last = length(time) - 1
let vdd_final = v(vdd_ref)[last]
let reference = v(xref.nr)[last]
let core_current_ua = reference / resistance * 1e6
echo core_current_ua = $&core_current_ua

* ERROR AGAINST THE RUNNING REFERENCE
let error_fast = abs(v(xfast.nr) / reference - 1)
let error_slow = abs(v(xslow.nr) / reference - 1)
let error_held = abs(v(xheld.nr) / reference - 1)
let end_error_fast_pct = error_fast[last] * 100
let end_error_slow_pct = error_slow[last] * 100
let end_error_held_pct = error_held[last] * 100
echo end_error_fast_pct = $&end_error_fast_pct
echo end_error_slow_pct = $&end_error_slow_pct
echo end_error_held_pct = $&end_error_held_pct

* SUPPLY AT 90 PERCENT AND LAST EXIT FROM THE 2 PERCENT BAND
meas tran cross_fast when v(vdd_fast)=0.9*vdd_final rise=1
meas tran cross_slow when v(vdd_slow)=0.9*vdd_final rise=1
meas tran settled_fast when error_fast=0.02 cross=last
meas tran settled_slow when error_slow=0.02 cross=last
meas tran settled_held when error_held=0.02 cross=last
let settle_fast_us = settled_fast * 1e6
let settle_slow_us = settled_slow * 1e6
let settle_held_us = settled_held * 1e6
echo settle_fast_us = $&settle_fast_us
echo settle_slow_us = $&settle_slow_us
echo settle_held_us = $&settle_held_us

* START TIME, ONLY FOR A CORE THAT REACHED THE REFERENCE
* A reference under 1 uA means the forced operating point found no running state either.
* The held instance counts from its release at t = 0, so its settle time is its start time, and
* it keeps the figure from going below 0 when a ramped core settles before VDD passes 90 percent.
if core_current_ua > 1 & end_error_fast_pct < 2 & end_error_slow_pct < 2 & end_error_held_pct < 2
  let start_time_us = max(max(settled_fast - cross_fast, settled_slow - cross_slow), settled_held) * 1e6
  echo start_time_us = $&start_time_us
else
  echo startup_dead = 1
end
.endc
.end
