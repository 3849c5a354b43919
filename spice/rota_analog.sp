* rota analog blocks
.subckt rota_analog VDD VSS VOUT EN0 EN1 EN2 EN3

* start-up and core
xstartup VDD VSS PG VA rota_startup
xcore VDD VSS PG VA VB VREF VREST IB_AMP IB_BUF rota_core

* core loop: VB rises faster than VA with the current, so VB goes to the noninverting input
xamp VDD VSS VB VA PG IB_AMP rota_core_amp

* buffer
xbuffer VDD VSS VREF VOUT VREST IB_BUF EN0 EN1 EN2 EN3 rota_buffer

* guide the operating point to the running state, pair 0 on
* The release hysteresis of the start-up defeats gmin and source stepping, and the buffer's
* driver logic fails plain Newton from zero. The extracted netlist of the buffer drops any
* nodeset of its own, so the guess lives here.
.include $ROOT/spice/rota_core_guess.sp
.include $ROOT/spice/rota_buffer_guess.sp
.nodeset v(vout)=0.6
.ends rota_analog

.include $ROOT/spice/rota_guess_temperature.sp
