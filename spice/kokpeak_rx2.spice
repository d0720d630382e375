* ============================================================================
*  kokpeak_rx2.spice    Kokpeak two-channel receiver top level
* ============================================================================
.include kokpeak_channel.spice
.include ../build/netlist/bias_reference.spice

* ----------------------------------------------------------------------------
*  Start and return channels with one shared reference
* ----------------------------------------------------------------------------
* Each channel has its own vdd and vss pads, so the start pulse's supply
* current never flows through the return channel's package. Only currents
* cross between the two: bias_reference sources each channel's threshold and
* bias currents into that channel's own diode loads, so the two channels
* compare their replicas against one pair of thresholds and differ only by
* their own mismatch.
*
* bias_reference sits on the return supply. The return channel listens
* while the start pulse and its overload draw current, so its pads are the
* quieter ones, and a reference there moves with the channel whose timing
* matters most.
.subckt kokpeak_rx2 pd_start pd_return out_start out_return vdd_start vss_start vdd_return vss_return
xreference lower_start upper_start bias_start lower_return upper_return bias_return
+          vdd_return vss_return bias_reference
xstart     pd_start out_start lower_start upper_start bias_start vdd_start vss_start kokpeak_channel
xreturn    pd_return out_return lower_return upper_return bias_return vdd_return vss_return kokpeak_channel
.ends kokpeak_rx2
