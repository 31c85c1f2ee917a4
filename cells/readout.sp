*------------------------------------------------------------------------------
* readout.sp  Readout core with its OTA
*------------------------------------------------------------------------------
.include core.sp
.include ota.sp

* The OTA senses NODE on its own pin (sense), which the channel ties to node
* at the mux output, so no core current flows in the sense wire.
.subckt readout node sense outi iref vbias vdd vss
xcore  node outi vdsref vk iref vbias vdd vss core
xota   vdsref sense outi vbias vdd vss ota
.ends readout
