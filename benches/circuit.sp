circuit  Whole thadrz DAC with calibration, codes around the MSB transitions
.include circuit_common.spi
.end
