* ==========================================================================================
* pnoise_known.spice    Known noise sources on five held nodes
* ==========================================================================================
* For tests/test_pnoise.py: resistors whose noise is 4kT/R, and on N2 a flicker part of
* KF I^AF / f, with I = 0.5 V / 10 kOhm through it while the node is held at 0.5 V.
R0   N0  0   1k
R1   N1  0   2k
R2   N2  0   rflicker 10k
R34  N3  N4  5k
.model rflicker R (r=1 kf=1e-16 af=2 ef=1)
