* code_dc: CODE0..CODE5 held at the bits of the parameter {code} (bit k is high when floor(code / 2^k) is odd),
* for the benches that run one code throughout (startup, idle, testmode).
VC0 CODE0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VC1 CODE1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VC2 CODE2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VC3 CODE3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VC4 CODE4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VC5 CODE5 0 {vdd*(floor(code/32)-2*floor(code/64))}
