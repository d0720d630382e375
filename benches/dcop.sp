* Kokpeak receiver operating point against ambient light
* ============================================================================
*  dcop.sp    Output shift, sink current and DC loop gain
* ============================================================================
.include ../spice/kokpeak_rx.spice
.include photodiode.spice

* ----------------------------------------------------------------------------
*  Receiver, photodiode and load
* ----------------------------------------------------------------------------
vground  vss      0    0
vsupply  vdd      vss  {vdd}
ipd      vss      junction  dc 1u
xpd      junction pd   vss  photodiode
xdut     pd out vdd vss kokpeak_rx
cload    out      vss  250f

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
* Each ambient current is swept 0.5 uA either side. With no DC current into
* the sense filters, the input current splits between the sink and Rf1, so
* the DC loop gain follows from 1 + T = dIin / (dIin - dIsink), with Iin the
* current in the photodiode's series resistor. The OTA output and the sink
* gate are one net (hold) in kokpeak_rx, printed as hold_*.
.control
set num_threads=1
save v(out) v(xdut.hold) @r.xpd.rseries[i] @r.xdut.xrx.xsink.xrdeg.rbody[i]

dc ipd 0.5u 1.5u 0.5u
let input     = @r.xpd.rseries[i]
let sink      = abs(@r.xdut.xrx.xsink.xrdeg.rbody[i])
let d_input   = input[2] - input[0]
let d_sink    = sink[2]  - sink[0]
let out_1ua_v        = v(out)[1]
let hold_1ua_v       = v(xdut.hold)[1]
let sink_1ua_ua      = sink[1] * 1e6
let loop_gain_1ua    = d_input / (d_input - d_sink) - 1
print out_1ua_v hold_1ua_v sink_1ua_ua loop_gain_1ua

dc ipd 99.5u 100.5u 0.5u
let input     = @r.xpd.rseries[i]
let sink      = abs(@r.xdut.xrx.xsink.xrdeg.rbody[i])
let d_input   = input[2] - input[0]
let d_sink    = sink[2]  - sink[0]
let out_100ua_v      = v(out)[1]
let hold_100ua_v     = v(xdut.hold)[1]
let sink_100ua_ua    = sink[1] * 1e6
let loop_gain_100ua  = d_input / (d_input - d_sink) - 1
print out_100ua_v hold_100ua_v sink_100ua_ua loop_gain_100ua

let shift_mv = abs(out_100ua_v - dc1.out_1ua_v) * 1e3
let sink_min_ua = dc1.sink_1ua_ua
if sink_100ua_ua < sink_min_ua
  let sink_min_ua = sink_100ua_ua
end
let loop_gain_min = dc1.loop_gain_1ua
if loop_gain_100ua < loop_gain_min
  let loop_gain_min = loop_gain_100ua
end
print shift_mv sink_min_ua loop_gain_min
.endc
.end
