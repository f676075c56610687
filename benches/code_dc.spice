* ==========================================================================================
* code_dc.spice    Code pins held at the parameter code
* ==========================================================================================
* Bit k is high when floor(code / 2^k) is odd.
VC0   CODE0_SRC  0  {vdd*(floor(code/1)-2*floor(code/2))}
VC1   CODE1_SRC  0  {vdd*(floor(code/2)-2*floor(code/4))}
VC2   CODE2_SRC  0  {vdd*(floor(code/4)-2*floor(code/8))}
VC3   CODE3_SRC  0  {vdd*(floor(code/8)-2*floor(code/16))}
VC4   CODE4_SRC  0  {vdd*(floor(code/16)-2*floor(code/32))}
VC5   CODE5_SRC  0  {vdd*(floor(code/32)-2*floor(code/64))}
