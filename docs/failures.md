# Design failures

Each failure met while designing, in three lines: what failed, why, what fixed it. The run that showed it is
named with it.

## Benches and scripts

- **freq.py test case mislabelled** (tests/test_freq.py, first run): the jittered case expected a 500 MHz ring;
  the generator toggles TAP every 2 ns, a 250 MHz ring. The test's expectation was wrong, not freq.py; the case
  now says what it holds and the test expects 250 MHz.
- **pnoise.py stopped on a moved last edge** (pnoise bench on a stand-in ring, tt): an injected charge pushed the
  run's last TAP edge past its end, and the script took the edge-count change for an oversized charge. It now
  compares the edges that both runs have, and stops only when an injection moves TAP by a quarter period.
