* bias operating point, distributed currents and headroom

.include $ROOT/netlist/bias_bench.spice

* DEVICE UNDER TEST
xdut vdd 0 tail load cmfb pload vcn vcp bias
vsupply supply 0 {vdd}
vdrop supply vdd 0

* OUTPUT LOADS AT THE OTA DIODE VOLTAGES
* Each load is a fixed level plus a sweep source, so one dc sweep moves one compliance at a time
vtail tail_level 0 1.0
vtail_sweep tail tail_level 0
vload load 0 1.0
vcmfb cmfb 0 1.0
vpload pload_level 0 {vdd-1.1}
vpload_sweep pload_level pload 0

* CORE RESISTOR REPLICA
xreplica replica 0 bias_core_resistor
ireplica 0 replica 5u

* RUNNING-STATE HINT
* Newton needs the hint at the slow corner, where ngspice otherwise falls back on a transient
* operating point that leaves the mirror currents off by more than 10 percent
.nodeset v(xdut.ng)=0.85 v(xdut.pg)={vdd-1.0} v(vcn)=1.5 v(vcp)={vdd-1.4} v(xdut.su)=0

.control
set num_threads=1
op
let resistance = v(replica) / 5u
let core_current_ua = v(xdut.nr) / resistance * 1e6
let tail_ua = i(vtail_sweep) * 1e6
let load_ua = i(vload) * 1e6
let cmfb_ua = i(vcmfb) * 1e6
let pload_ua = i(vpload_sweep) * 1e6
let supply_ua = -i(vsupply) * 1e6
let vcn_v = v(vcn)
let vcp_v = v(vcp)
echo core_current_ua = $&core_current_ua
echo tail_ua = $&tail_ua
echo load_ua = $&load_ua
echo cmfb_ua = $&cmfb_ua
echo pload_ua = $&pload_ua
echo supply_ua = $&supply_ua
echo vcn_v = $&vcn_v
echo vcp_v = $&vcp_v
let tail_error = abs(tail_ua / (core_current_ua * tail_ratio) - 1)
let load_error = abs(load_ua / (core_current_ua * load_ratio) - 1)
let cmfb_error = abs(cmfb_ua / (core_current_ua * cmfb_ratio) - 1)
let pload_error = abs(pload_ua / (core_current_ua * pload_ratio) - 1)
let mirror_error_pct = max(max(tail_error, load_error), max(cmfb_error, pload_error)) * 100
echo mirror_error_pct = $&mirror_error_pct
set core_nominal = $&v(xdut.nr)
set tail_nominal = $&tail_ua
set pload_nominal = $&pload_ua

* SUPPLY HEADROOM
dc vdrop 0 3 0.005
let core_error = abs(v(xdut.nr) / $core_nominal - 1)
let tail_error = abs(i(vtail_sweep) * 1e6 / $tail_nominal - 1)
let pload_error = abs(i(vpload_sweep) * 1e6 / $pload_nominal - 1)
meas dc core_drop when core_error=0.01 rise=1
meas dc tail_drop when tail_error=0.01 rise=1
meas dc pload_drop when pload_error=0.01 rise=1
let headroom_supply_v = core_drop
if tail_drop < headroom_supply_v
  let headroom_supply_v = tail_drop
end
if pload_drop < headroom_supply_v
  let headroom_supply_v = pload_drop
end
echo headroom_supply_v = $&headroom_supply_v

* SOURCED OUTPUT COMPLIANCE
dc vtail_sweep 0 2.5 0.005
let tail_error = abs(i(vtail_sweep) * 1e6 / $tail_nominal - 1)
meas dc tail_limit when tail_error=0.01 rise=1
let headroom_tail_v = tail_limit
echo headroom_tail_v = $&headroom_tail_v

* SUNK OUTPUT COMPLIANCE
dc vpload_sweep 0 2.5 0.005
let pload_error = abs(i(vpload_sweep) * 1e6 / $pload_nominal - 1)
meas dc pload_limit when pload_error=0.01 rise=1
let headroom_pload_v = pload_limit
echo headroom_pload_v = $&headroom_pload_v
.endc
.end
