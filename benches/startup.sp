startup  Core start-up from a supply ramp with the clock running

.include ../circuit/thadrz.spice

*------------------------------------------------------------------------------
* Supply and reference ramps
*------------------------------------------------------------------------------
* The references ramp with the supply, as reference buffers fed from VDD
* would, so VREFP never forward-biases the VREFP switches' junctions into
* their n-wells. Each pin current is sensed after its decoupling capacitor.
vdd   vdd 0 pwl(0 0 1u {vdd})
vrefp refp_source 0 pwl(0 0 1u {vrefp})
rrefp refp_source refp 1
crefp refp 0 100n
vsense_refp refp refp_pin 0
vrefn refn_source 0 pwl(0 0 1u {vrefn})
rrefn refn_source refn 1
crefn refn 0 100n
vsense_refn refn refn_pin 0
vbias_supply bias_supply 0 pwl(0 0 1u {vdd})
ibias bias_supply ibias 10u
dclamp ibias bias_supply clamp
.model clamp d(is=1e-14)

* Clock and selects follow the supply, as the driving logic would. The
* clock keeps the 0.5 ns edges of its phase source.
bclk clk_source 0 v=v(vdd)*v(clk_phase)
vclk_phase clk_phase 0 pulse(0 1 50n 0.5n 0.5n 49.5n 100n)
rclk clk_source clk 50
vlow low 0 0

*------------------------------------------------------------------------------
* Core, code 512, trims at mid-code
*------------------------------------------------------------------------------
xdut vdd 0 refp_pin refn_pin ibias clk outp outn low cmp
+ low low low low low low low low low low low vdd vdd
+ low vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd low low
+ low low low vdd low low low vdd low low low vdd
+ low low low vdd low low low vdd low low low vdd
+ thadrz_core
cloadp outp 0 2p
cloadn outn 0 2p

* Gear integration, since the trapezoidal rule rang at clock breakpoints
.option klu bypass=1 method=gear
.tran 1n 3.1u

*------------------------------------------------------------------------------
* OTA output common mode against VCM at the end of the sample phase, 2 us
* after the ramp
*------------------------------------------------------------------------------
.meas tran cm_early  find par('(v(xdut.otap)+v(xdut.otam))/2') at=3045n
.meas tran vcm_early find v(xdut.vcm) at=3045n
.meas tran cm_error_mv param='abs(cm_early-vcm_early)*1000'

*------------------------------------------------------------------------------
* Peak reference pin currents, during the ramp and in steady conversion
*------------------------------------------------------------------------------
.meas tran vrefp_ramp_peak_ma   max par('abs(i(vsense_refp))*1000') from=0 to=1u
.meas tran vrefn_ramp_peak_ma   max par('abs(i(vsense_refn))*1000') from=0 to=1u
.meas tran vrefp_steady_peak_ma max par('abs(i(vsense_refp))*1000') from=2u to=3u
.meas tran vrefn_steady_peak_ma max par('abs(i(vsense_refn))*1000') from=2u to=3u
.end
