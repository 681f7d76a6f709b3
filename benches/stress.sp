stress  Largest terminal voltages of the switch and comparator devices over full-scale codes

.include ../circuit/thadrz.spice

*------------------------------------------------------------------------------
* Supplies, references, bias
*------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
rrefp refp_source refp 1
crefp refp 0 100n
vrefn refn_source 0 {vrefn}
rrefn refn_source refn 1
crefn refn 0 100n
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
dclamp ibias bias_supply clamp
.model clamp d(is=1e-14)

*------------------------------------------------------------------------------
* Clock
*------------------------------------------------------------------------------
vclk clk_source 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_source clk 50

*------------------------------------------------------------------------------
* Codes and trims
*------------------------------------------------------------------------------
* Periods start at falling CLK, where the selects change. Codes alternate
* between 0 and 1023 for six periods. The termination follows the code as
* well (it goes to VREFP only during calibration), so that every sample
* device is seen on and off.
vcode code_source 0 pwl(0 0
+ 100n 0 100.5n {vdd} 200n {vdd} 200.5n 0 300n 0 300.5n {vdd}
+ 400n {vdd} 400.5n 0 500n 0 500.5n {vdd})
rcode code_source code 50
xinvert code 0 0 vdd vdd code_b sky130_fd_sc_hd__inv_4

* Alternate trims are enabled for periods 0 to 2 and the others for
* periods 3 to 5, so that each trim switch sees both codes both enabled
* and disabled. The two halves take opposite patterns. The comparator is
* enabled for periods 3 to 5, so that it is seen in both states too, since
* the logic keeps it enabled during the conversions after reset release.
vtrim trim_source 0 pwl(0 0 300n 0 300.5n {vdd})
rtrim trim_source odd 50
xtrim odd 0 0 vdd vdd even sky130_fd_sc_hd__inv_4

*------------------------------------------------------------------------------
* Core
*------------------------------------------------------------------------------
xdut vdd 0 refp refn ibias clk outp outn odd cmp
+ code code code code code code code code code code code code code
+ code_b code_b code_b code_b code_b code_b code_b code_b code_b code_b code_b code_b code_b
+ even odd even odd even odd even odd even odd even odd
+ odd even odd even odd even odd even odd even odd even
+ thadrz_core
cloadp outp 0 2p
cloadn outn 0 2p

* VCM, the top plates and the OTA outputs start from .ic values. The
* transient start of the settle bench is not used here, because it left
* floating nodes (the comparator's tail node with its tail off) at tens of
* volts, and from zero it did not finish at ff_hot within 30 minutes.
.ic v(xdut.vcm)=1.05 v(xdut.topp)=1.05 v(xdut.topn)=1.05 v(xdut.otap)=1.05
+ v(xdut.otam)=1.05

.option klu bypass=1 method=gear
.tran 0.1n 600n

*------------------------------------------------------------------------------
* Output
*------------------------------------------------------------------------------
* Every node voltage goes to stress.raw, where benches/post_stress.py finds
* the largest terminal voltages of the devices.
.save all

.control
set noaskquit
run
write stress.raw
.endc

.end
