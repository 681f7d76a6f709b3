*------------------------------------------------------------------------------
* bias.spice Reference currents, cascode biases and VCM
*------------------------------------------------------------------------------
.subckt bias VDD VSS IBIAS VREFP VREFN VCM VBN VBP VCASN VCASP

*------------------------------------------------------------------------------
* NMOS reference
*------------------------------------------------------------------------------
* Any nfet_01v8 W=2 L=1 (one finger) with its gate on VBN and its source on VSS
* sinks about 10 uA. Scale by repeating that device or by nf with 2 um fingers.
* VBN is taken from the diode through an RC filter outside the diode loop, so
* the filter cannot ring with the drain node.
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference diode
XR0  IBIAS VBN VSS sky130_fd_pr__res_high_po w=0.35 l=20  $ 20 kOhm, carries no DC
XC0  VBN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.3 pF, 26 ns filter

*------------------------------------------------------------------------------
* PMOS reference
*------------------------------------------------------------------------------
* A pfet_01v8 W=10 L=0.35 nf=2 with its gate on VBP, its source on VDD and
* its drain at the OTA folding-node voltage sources about 10 uA. Scale by
* repeating the 5 um finger. The diode is cascoded from VCASP to hold its
* drain at that voltage too, because a plain diode left the OTA sources
* about 10 % below their ratio.
XMN1  VBP       VBN   VSS       VSS sky130_fd_pr__nfet_01v8 W=2   L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ one reference unit
XMP1  vbp_drain VBP   VDD       VDD sky130_fd_pr__pfet_01v8 W=10  L=0.35 nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16  $ PMOS reference diode
XMP1C VBP       VCASP vbp_drain VDD sky130_fd_pr__pfet_01v8 W=16  L=0.25 nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74  $ 0.6 uA/um as in the OTA cascodes
XC1  VBP VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.3 pF to VDD

*------------------------------------------------------------------------------
* PMOS cascode bias
*------------------------------------------------------------------------------
* The diode runs at 4 uA/um against 0.6 uA/um in the OTA cascodes, and its
* extra Vsg sets the drop across the PMOS sources. With one output at 1.3 V
* the smallest margins above saturation are 70 mV on the cascodes at ss_hot
* and 72 mV on the sources at ss_cold. A diode at L = 0.25 (the cascodes'
* L) that gave the cascodes that room left the sources 58 mV at ff_cold.
* 1.25 um2 puts the threshold sigma near 5 mV.
XMN2  VCASP     VBN   VSS       VSS sky130_fd_pr__nfet_01v8 W=2   L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ one reference unit
XMP2  VCASP     VCASP VDD       VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.5  nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58   $ 4 uA/um, lifts VCASP 65 mV at ss_hot
XC2  VCASP VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.3 pF to VDD

*------------------------------------------------------------------------------
* NMOS cascode bias
*------------------------------------------------------------------------------
XMP3 VCASN VBP   VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.35 nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16  $ one PMOS reference unit
XMN3 VCASN VCASN VSS VSS sky130_fd_pr__nfet_01v8 W=1  L=4   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ weak diode, VCASN 1.22 V, sinks at 0.39 V (tt)
XC3  VCASN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.3 pF

*------------------------------------------------------------------------------
* Common-mode reference
*------------------------------------------------------------------------------
XR1  VREFP VCM   VSS sky130_fd_pr__res_high_po w=0.35 l=107  $ 107 kOhm, 2.3 uA from the references
XR2  VCM   VREFN VSS sky130_fd_pr__res_high_po w=0.35 l=107  $ matched to XR1
XC4  VCM VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3.2 pF decoupling

.ends bias
