*------------------------------------------------------------------------------
* readout.sp  Readout core with its OTA
*------------------------------------------------------------------------------
.include core.sp
.include ota.sp

.subckt readout node outi iref vbias vdd vss
xcore  node outi vdsref iref vbias vdd vss core
xota   vdsref node outi vbias vdd vss ota
.ends readout
