* run at tt, 3.3 V, 27 C
* ------------------------------------------------------------------------
* plots_run.sp    stimuli of the load-step and start-up decks
* ------------------------------------------------------------------------
iload vout  0     pwl(0 100u 4u 100u 5u 5m 9u 5m 10u 100u)
ven   sen   0     pwl(0 0 500n 0 501n {vlogic})
vclk  sclk  0     pulse(0 {vlogic} 50n 1n 1n 49n 100n)
