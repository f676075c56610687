# Design failures: clock path

Each failure met while designing the enable latch and the enstop bench, in three lines: what failed, why,
what fixed it. Runs are `signoff sim signoff/silringclockgen.toml enstop --samples 0` on the schematic.

- **EN falling in mid-pulse cut CLK_OUT to a runt.** With RB = EN and the NAND on the raw EN, the enstop
  bench gave min_pulse_pct 3.6 % at tt (an 81 ps high pulse), 7.2 % at ff_cold (116 ps, EN falling just before
  Q rose) and 0 at ss_hot (a runt that never crossed mid-rail). The divider's reset acts at once, whatever the
  phase of Q. Fixed by the enable latch: ENL drives the ring, the code gates, the reset and the output gate,
  and changes only while Q is low (47.0-47.3 % at tt, ss_hot and ff_cold, the outputs' own duty cycle).
- **The enstop deck's EN never followed its timing.** ngspice takes an analog node and a digital node whose
  names differ only in case (RQ0 and rq0) as one node, so the request bridges read garbage and EN's low
  time came out as the request's width. Fixed by naming the digital nodes req0-req7.
- **A latch open for all of Q's low phase still cut a pulse.** With ENL following EN until Q rose, an EN
  fall shortly before the CK edge that sets Q let ENL fall with that edge; the reset cut the new Q pulse and
  CKDIV rose for 233 ps (min_pulse_pct 14.3 % at ff_cold, 15.0 % at tt). Fixed by closing the latch at the
  CK falling edge too, half a ring period before Q can rise (47.0-47.3 %).
