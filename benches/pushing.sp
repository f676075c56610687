* pushing: ring frequency at codes 0, 31 and 63, and CLK_OUT's duty cycle at code 63
* ==========================================================================================
* pushing.sp    The ends bench at reltol 1e-4, for pushing against the supply and drift
* ==========================================================================================
* The ends bench's own schedule (codes 0, 15, 16, 31, 32, 63, 63, three TAP periods each) at the
* [spice] options' reltol of 1e-4: at the ends bench's 1e-3, f63 reads up to 0.34 % low at ff_cold
* (ends.sp), more than the difference between two supply points wants. The later .options line
* wins. Run by benches/pushing.toml, not by CI; scripts/collect.py pushing reads its waves.
.include ends.sp
.options method=trap reltol=1e-4
