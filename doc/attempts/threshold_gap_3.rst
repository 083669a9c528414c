threshold_gap, attempt 3: a re-proportioned stage-2 sink
========================================================

On top of the shield, the fixed sink units went to half density and the
auto-zeroed units to w=4 l=8, so that n2 would be stored nearer its
regulation level. ``threshold_gap`` was 0.029 to 0.080 mV at fast_hot
(4 samples), no better than the shield alone, and n1 - d1 rose to +3.2 mV
at slow_cold in both samples run. The wider units carry about twice the
current at a higher gain, so a smaller move of gz costs as much current as
before. Reverted. Design failures, item 27.
