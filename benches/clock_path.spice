* ==========================================================================================
* clock_path.spice    The macro's clock path without its ring
* ==========================================================================================
* The enable latch, the divider and the output driver with the clock buffer that feeds them,
* instanced and loaded as in analog/silringclockgen.spice. TAP comes from the bench, and ENL
* is a port so that the bench can hang the ring core's EN input on it.
.include ../analog/silringclockgen.spice

.subckt clock_path TAP EN ENL CLK_OUT CKDIV VDD VSS

* ---- clock path ---------------------------------------------------------------------------
XBUF   TAP CK VDD VSS                 clkbuf
XENL   EN Q CK ENL VDD VSS            enlatch
XDIV   CK ENL Q VDD VSS               tspc_div2
XOUT   Q ENL CLK_OUT CKDIV VDD VSS    outdrv

* ---- estimated wire loads of the analog top ----------------------------------------------
CWTAP  TAP  VSS  2f
CWCK   CK   VSS  3f
CWQ    Q    VSS  3f
CWENL  ENL  VSS  10f
.ends clock_path
