* pushing: ring frequency at codes 0, 31 and 63, and CLK_OUT's duty cycle at code 63
* ==========================================================================================
* pushing.sp    Frequency against supply and temperature
* ==========================================================================================
* ---- the ends bench's schedule --------------------------------------------------------------
* codes 0, 15, 16, 31, 32, 63, 63, three TAP periods each; run by benches/pushing.toml (make
* pushing), not by CI; scripts/collect.py pushing reads its waves
.include ends.sp
* ---- run ---------------------------------------------------------------------------------
* reltol 1e-4, the [spice] options' own: at the ends bench's 1e-3, f63 reads up to 0.34 % low at
* ff_cold, more than two supply points' difference wants. The later .options line wins.
.options method=trap reltol=1e-4
