threshold_gap, attempt 1: a larger auto-zero plate
==================================================

The gz plate went from 50 fF to 0.45 pF, so that n2's coupling through
about 6 fF moved gz by 1.3 % in place of 4.6 %. Units near cut-off (gz at
0.41 V) then no longer settled within the two equalise cycles, n1 came
out 42 mV from d1, and after the MSB trial the next decision read the
wrong side by about one LSB: thresholds of -0.97 and -0.96 mV at fast_hot
and slow_cold (bench ``trim``, 3 samples a corner). Reverted. Design
failures, item 27.
