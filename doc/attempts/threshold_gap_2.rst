threshold_gap, attempt 2: gz shielded from n2 in the layout
===========================================================

A vss track runs between the n2 and gz tracks of the core wherever they
would be adjacent, which cuts their coupling from 5.84 to 1.44 fF with no
change to the netlist. ``finite_gain`` fell to 0.072 mV at worst over 12
fast_hot samples (from 0.169 mV), but ``threshold_gap`` stayed at
0.1025 mV at fast_hot (sample 12) and -0.115 mV at slow_cold (sample 3 of
4), bench ``trim`` on the extracted core. Kept. Design failures, item 27.

Over the 36 samples of the CI rehearsal on a clean clone of commit
d0ace3e, ``threshold_gap`` ran from -0.22 mV (slow_cold, sample 10) to
0.10 mV (fast_hot, sample 12), and ``finite_gain`` was 0.072 mV at most.
