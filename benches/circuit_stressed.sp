circuit_stressed  Whole thadrz DAC with extra MIM units on bits 9 and 6
.include circuit_common.spi

* Extra kit units beside the array: two on bit 9 and one on bit 6 of each
* half start transitions 512, 256 and 128 near +1, -1 and -1 LSB.
xstress_p9a xdut.xcore.topp xdut.xcore.bp_9a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xstress_p9b xdut.xcore.topp xdut.xcore.bp_9b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xstress_n9a xdut.xcore.topn xdut.xcore.bn_9a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xstress_n9b xdut.xcore.topn xdut.xcore.bn_9b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xstress_p6  xdut.xcore.topp xdut.xcore.bp_6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xstress_n6  xdut.xcore.topn xdut.xcore.bn_6  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.end
