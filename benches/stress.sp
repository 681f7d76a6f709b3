stress  Largest terminal voltages of the switch and comparator devices at 1.9 V

.include ../circuit/thadrz.spice

*------------------------------------------------------------------------------
* Supplies, references, bias
*------------------------------------------------------------------------------
* The supply sits at 1.9 V, the top of the specification's range, at every
* process corner and temperature, because the locked corners pair 1.9 V
* only with ff and low capacitance, which lifts the flip gate lines least.
* The bias supply, clock and logic sources follow it.
.param stress_vdd = 1.9

vdd   vdd 0 {1.9 + 0}   $ stress_vdd, written out so that the fixed supply reads as meant
vrefp refp_source 0 {vrefp}
rrefp refp_source refp 1
crefp refp 0 100n
vrefn refn_source 0 {vrefn}
rrefn refn_source refn 1
crefn refn 0 100n
vbias_supply bias_supply 0 {stress_vdd}
ibias bias_supply ibias 10u
dclamp ibias bias_supply clamp
.model clamp d(is=1e-14)

*------------------------------------------------------------------------------
* Clock
*------------------------------------------------------------------------------
vclk clk_source 0 pulse(0 {stress_vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_source clk 50

*------------------------------------------------------------------------------
* Selects
*------------------------------------------------------------------------------
* Periods start at falling CLK, where the logic changes its outputs.
*
*   period  0     1     2     3     4     5     6     7     8     9
*   P code  0     1023  0     1023  0     cal   cal   cal   cal   1023
*   trims   A     A     A     B     B     cal   cal   cal   cal   B
*   comparator off                      on    on    on    on    off
*
* Periods 1 to 4 and 9 are full-scale conversions, and the termination
* follows the code as well, so that every sample device is seen on and off.
* Periods 5 to 8 hold the bit 9 calibration pattern, first as set and then
* exchanged between the halves, as the logic drives it. Without mismatch
* the search never meets a larger residual than with the trial trim of bit 9
* at 15 and the trims of bits 7 and 8 at 0: 5.75 units, or about 2.8 mV at
* the OTA outputs, positive in periods 5 and 6 and negative in 7 and 8. The
* comparator is enabled at the end of a full-scale conversion, as at the
* start of the search.
vp_msb p_msb_source 0 pwl(0 0
+ 100n 0 100.5n {stress_vdd} 200n {stress_vdd} 200.5n 0 300n 0 300.5n {stress_vdd}
+ 400n {stress_vdd} 400.5n 0 500n 0 500.5n {stress_vdd} 700n {stress_vdd} 700.5n 0
+ 900n 0 900.5n {stress_vdd})
rp_msb p_msb_source p_msb 50

vp_rest p_rest_source 0 pwl(0 0
+ 100n 0 100.5n {stress_vdd} 200n {stress_vdd} 200.5n 0 300n 0 300.5n {stress_vdd}
+ 400n {stress_vdd} 400.5n 0 700n 0 700.5n {stress_vdd})
rp_rest p_rest_source p_rest 50

vn_msb n_msb_source 0 pwl(0 {stress_vdd}
+ 100n {stress_vdd} 100.5n 0 200n 0 200.5n {stress_vdd} 300n {stress_vdd} 300.5n 0
+ 400n 0 400.5n {stress_vdd} 500n {stress_vdd} 500.5n 0 700n 0 700.5n {stress_vdd}
+ 900n {stress_vdd} 900.5n 0)
rn_msb n_msb_source n_msb 50

vn_rest n_rest_source 0 pwl(0 {stress_vdd}
+ 100n {stress_vdd} 100.5n 0 200n 0 200.5n {stress_vdd} 300n {stress_vdd} 300.5n 0
+ 400n 0 400.5n {stress_vdd} 700n {stress_vdd} 700.5n 0)
rn_rest n_rest_source n_rest 50

*------------------------------------------------------------------------------
* Trims and comparator enable
*------------------------------------------------------------------------------
* In patterns A and B alternate trims are enabled, so that each trim switch
* sees both codes both enabled and disabled. The two halves take opposite
* patterns.
vlow_even low_even_source 0 pwl(0 {stress_vdd} 300n {stress_vdd} 300.5n 0)
rlow_even low_even_source low_even 50

vlow_odd low_odd_source 0 pwl(0 0
+ 300n 0 300.5n {stress_vdd} 500n {stress_vdd} 500.5n 0 900n 0 900.5n {stress_vdd})
rlow_odd low_odd_source low_odd 50

vhigh_even high_even_source 0 pwl(0 {stress_vdd}
+ 300n {stress_vdd} 300.5n 0 500n 0 500.5n {stress_vdd} 900n {stress_vdd} 900.5n 0)
rhigh_even high_even_source high_even 50

vhigh_odd high_odd_source 0 pwl(0 0 300n 0 300.5n {stress_vdd})
rhigh_odd high_odd_source high_odd 50

ven enable_source 0 pwl(0 0 500n 0 500.5n {stress_vdd} 900n {stress_vdd} 900.5n 0)
ren enable_source enable 50

*------------------------------------------------------------------------------
* Core
*------------------------------------------------------------------------------
xdut vdd 0 refp refn ibias clk outp outn enable cmp
+ p_rest p_rest p_rest p_rest p_rest p_rest p_rest p_rest p_rest p_rest p_rest p_msb p_msb
+ n_rest n_rest n_rest n_rest n_rest n_rest n_rest n_rest n_rest n_rest n_rest n_msb n_msb
+ low_even low_odd low_even low_odd low_even low_odd low_even low_odd high_even high_odd high_even high_odd
+ low_odd low_even low_odd low_even low_odd low_even low_odd low_even high_odd high_even high_odd high_even
+ thadrz_core
cloadp outp 0 2p
cloadn outn 0 2p

* VCM, the top plates and the OTA outputs start from .ic values. Newton
* iteration gets 500 steps, and if it still fails, ngspice's transient start
* follows instead of gmin stepping. True gmin stepping returned a false
* point at ss_cold (516 mA from VDD, VBN 0.97 V), from which the bias took
* 500 ns to recover. The transient start leaves some floating inner nodes
* (series trim plates, cell stacks) up to 1.5 V off, which the skipped
* first period absorbs.
.ic v(xdut.vcm)=1.05 v(xdut.topp)=1.05 v(xdut.topn)=1.05 v(xdut.otap)=1.05
+ v(xdut.otam)=1.05

.option klu bypass=1 method=gear itl1=500 gminsteps=0 srcsteps=0
.tran 0.1n 1000n

*------------------------------------------------------------------------------
* Output
*------------------------------------------------------------------------------
* Every node voltage and the supply current go to stress.raw, where
* benches/post_stress.py finds the largest terminal voltages of the devices
* and the current at the operating point.
.save all

.control
set noaskquit
run
write stress.raw
.endc

.end
