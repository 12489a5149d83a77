* ------------------------------------------------------------------------------
* vartwa_biasgen.spice    Bias side drawn as one block
* ------------------------------------------------------------------------------

.subckt vartwa_biasgen VCC VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 TEST IREP VBB VCAS
XBIAS VCC VSS IREF ISUM VBB VCAS vartwa_bias
XDAC  IREF ISUM TRIM3 TRIM2 TRIM1 TRIM0 VSS vartwa_dac
XREP  VCC VSS VBB VCAS TEST IREP vartwa_replica
.ends vartwa_biasgen
