.subckt pfd ref fb gate up upb dn dnb early win vdd vss
.param treset=150p twindow=100p tcq=20p tgate=5p tedge=30p rout=200 cin=3f

Cref ref vss {cin}
Cfb fb vss {cin}
Cgate gate vss 2f

* INPUT BRIDGES
Bref nref 0 V = v(ref,vss)/v(vdd,vss)
Bfb nfb 0 V = v(fb,vss)/v(vdd,vss)
Bgate ngate 0 V = v(gate,vss)/v(vdd,vss)
Ain [nref nfb ngate] [dref dfb dgate] sense
.model sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* TRI-STATE CORE
* The reset path is timed so that both outputs overlap for treset.
Aone one tiehigh
.model tiehigh d_pullup load=0
Aupff one dref null reset dup dupb flop
Adnff one dfb null reset ddn ddnb flop
.model flop d_dff clk_delay={tcq} set_delay={tcq} reset_delay={tcq} ic=0
+ rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0
Aboth [dup ddn] both fast_and
Adelayed [dup ddn] delayed slow_and
Aclosed dgate closed fast_inv
Areset [delayed closed] reset fast_or
.model slow_and d_and rise_delay={treset-tcq-2*tgate} fall_delay={tgate} input_load=0
.model fast_and d_and rise_delay={tgate} fall_delay={tgate} input_load=0
.model fast_or d_or rise_delay={tgate} fall_delay={tgate} input_load=0
.model fast_inv d_inverter rise_delay={tgate} fall_delay={tgate} input_load=0

* EARLY AND WINDOW FLAGS
* early samples up when dn rises, and win samples whether the first edge is
* older than twindow when the second arrives. Both hold to the next compare.
Aearlyff dupb ddn null null dearly dearlyb flop
Aany [dup ddn] any fast_or
Aaged any aged window_delay
.model window_delay d_buffer rise_delay={twindow} fall_delay={tgate} input_load=0
Ayoung aged young fast_inv
Awinff young both null null dwin dwinb flop

* OUTPUT BRIDGES
Aout [dup dupb ddn ddnb dearly dwin] [nup nupb ndn ndnb nearly nwin] drive
.model drive dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge} input_load=0
Bup xup vss V = v(nup)*v(vdd,vss)
Bupb xupb vss V = v(nupb)*v(vdd,vss)
Bdn xdn vss V = v(ndn)*v(vdd,vss)
Bdnb xdnb vss V = v(ndnb)*v(vdd,vss)
Bearly xearly vss V = v(nearly)*v(vdd,vss)
Bwin xwin vss V = v(nwin)*v(vdd,vss)
Rup xup up {rout}
Rupb xupb upb {rout}
Rdn xdn dn {rout}
Rdnb xdnb dnb {rout}
Rearly xearly early {rout}
Rwin xwin win {rout}
.ends
