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
* A pfet_01v8 W=10 L=0.5 nf=2 with its gate on VBP, its source on VDD and
* its drain at the OTA folding-node voltage sources about 10 uA. Scale by
* repeating the 5 um finger. The diode is cascoded from VCASP to hold its
* drain at that voltage too, because a plain diode at L = 0.5 left the OTA
* sources about 10 % below their ratio.
XMN1  VBP       VBN   VSS       VSS sky130_fd_pr__nfet_01v8 W=2  L=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ one reference unit
XMP1  vbp_drain VBP   VDD       VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5  nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16  $ PMOS reference diode
XMP1C VBP       VCASP vbp_drain VDD sky130_fd_pr__pfet_01v8 W=8  L=0.25 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16  $ 1.2 uA/um as in the OTA cascodes
XC1  VBP VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.3 pF to VDD

*------------------------------------------------------------------------------
* PMOS cascode bias
*------------------------------------------------------------------------------
* The diode shares L with the OTA PMOS cascodes, so the extra Vsg from its
* high current density gives the PMOS sources about 0.22 V in every corner.
XMN2 VCASP VBN   VSS VSS sky130_fd_pr__nfet_01v8 W=2   L=1    nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ one reference unit
XMP2 VCASP VCASP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 20 uA/um, same L as the cascodes
XC2  VCASP VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.3 pF to VDD

*------------------------------------------------------------------------------
* NMOS cascode bias
*------------------------------------------------------------------------------
XMP3 VCASN VBP   VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16  $ one PMOS reference unit
XMN3 VCASN VCASN VSS VSS sky130_fd_pr__nfet_01v8 W=1  L=4   nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ weak diode, VCASN 1.17 V, sinks at 0.35 V
XC3  VCASN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.3 pF

*------------------------------------------------------------------------------
* Common-mode reference
*------------------------------------------------------------------------------
XR1  VREFP VCM   VSS sky130_fd_pr__res_high_po w=0.35 l=107  $ 107 kOhm, 2.3 uA from the references
XR2  VCM   VREFN VSS sky130_fd_pr__res_high_po w=0.35 l=107  $ matched to XR1
XC4  VCM VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3.2 pF decoupling

.ends bias
