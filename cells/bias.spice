.subckt bias en enb vbp vbn vdd vss

* core pair, one unit against eight
* w/l of 5 keeps every unit in weak inversion at 80 nA, and 20 um2 holds the pair offset near 1 mV.
* each well sits on its own source, so the resistor sees n ut ln8 (84 mV at 27 C).
xm1 pg pg vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xm2a dm pg sr sr sg13_hv_pmos w=10u l=2u ng=1
xm2b dm pg sr sr sg13_hv_pmos w=10u l=2u ng=1
xm2c dm pg sr sr sg13_hv_pmos w=10u l=2u ng=1
xm2d dm pg sr sr sg13_hv_pmos w=10u l=2u ng=1
xm2e dm pg sr sr sg13_hv_pmos w=10u l=2u ng=1
xm2f dm pg sr sr sg13_hv_pmos w=10u l=2u ng=1
xm2g dm pg sr sr sg13_hv_pmos w=10u l=2u ng=1
xm2h dm pg sr sr sg13_hv_pmos w=10u l=2u ng=1

* core resistor, 2 x 1067 um of rppd for 80 nA at 27 C, each drawn as 32
* segments of 32.64 um with 31 bends, which the model counts as 1067.02 um
xr1 vdd rm vss rppd w=0.5u l=32.64u b=31
xr2 rm sr vss rppd w=0.5u l=32.64u b=31

* nmos mirror, the diode side is the vbn replica of one fixed load stack (80 nA)
xmnb1 vbn vbn mnb_1 vss sg13_hv_nmos w=2u l=10u ng=1
xmnb2 mnb_1 vbn mnb_2 vss sg13_hv_nmos w=2u l=10u ng=1
xmnb3 mnb_2 vbn mnb_3 vss sg13_hv_nmos w=2u l=10u ng=1
xmnb4 mnb_3 vbn mnb_4 vss sg13_hv_nmos w=2u l=10u ng=1
xmnb5 mnb_4 vbn mnb_5 vss sg13_hv_nmos w=2u l=10u ng=1
xmnb6 mnb_5 vbn mnb_6 vss sg13_hv_nmos w=2u l=10u ng=1
xmnb7 mnb_6 vbn mnb_7 vss sg13_hv_nmos w=2u l=10u ng=1
xmnb8 mnb_7 vbn mnb_8 vss sg13_hv_nmos w=2u l=10u ng=1
xmnb9 mnb_8 vbn mnb_9 vss sg13_hv_nmos w=2u l=10u ng=1
xmnb10 mnb_9 vbn mnb_10 vss sg13_hv_nmos w=2u l=10u ng=1
xmnb11 mnb_10 vbn mnb_11 vss sg13_hv_nmos w=2u l=10u ng=1
xmnb12 mnb_11 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1
xmna1 pg vbn mna_1 vss sg13_hv_nmos w=2u l=10u ng=1
xmna2 mna_1 vbn mna_2 vss sg13_hv_nmos w=2u l=10u ng=1
xmna3 mna_2 vbn mna_3 vss sg13_hv_nmos w=2u l=10u ng=1
xmna4 mna_3 vbn mna_4 vss sg13_hv_nmos w=2u l=10u ng=1
xmna5 mna_4 vbn mna_5 vss sg13_hv_nmos w=2u l=10u ng=1
xmna6 mna_5 vbn mna_6 vss sg13_hv_nmos w=2u l=10u ng=1
xmna7 mna_6 vbn mna_7 vss sg13_hv_nmos w=2u l=10u ng=1
xmna8 mna_7 vbn mna_8 vss sg13_hv_nmos w=2u l=10u ng=1
xmna9 mna_8 vbn mna_9 vss sg13_hv_nmos w=2u l=10u ng=1
xmna10 mna_9 vbn mna_10 vss sg13_hv_nmos w=2u l=10u ng=1
xmna11 mna_10 vbn mna_11 vss sg13_hv_nmos w=2u l=10u ng=1
xmna12 mna_11 vbn vss vss sg13_hv_nmos w=2u l=10u ng=1

* vbp replica of one tail stack
xmp1 vdd vbp mp_1 vdd sg13_hv_pmos w=4u l=10u ng=1
xmp2 mp_1 vbp mp_2 vdd sg13_hv_pmos w=4u l=10u ng=1
xmp3 mp_2 vbp mp_3 vdd sg13_hv_pmos w=4u l=10u ng=1
xmp4 mp_3 vbp mp_4 vdd sg13_hv_pmos w=4u l=10u ng=1
xmp5 mp_4 vbp mp_5 vdd sg13_hv_pmos w=4u l=10u ng=1
xmp6 mp_5 vbp mp_6 vdd sg13_hv_pmos w=4u l=10u ng=1
xmp7 mp_6 vbp vbp vdd sg13_hv_pmos w=4u l=10u ng=1

* about 100 nA into the vbp replica, the load stack widened from 2 to 2.45 um
xmq1 vbp vbn mq_1 vss sg13_hv_nmos w=2.45u l=10u ng=1
xmq2 mq_1 vbn mq_2 vss sg13_hv_nmos w=2.45u l=10u ng=1
xmq3 mq_2 vbn mq_3 vss sg13_hv_nmos w=2.45u l=10u ng=1
xmq4 mq_3 vbn mq_4 vss sg13_hv_nmos w=2.45u l=10u ng=1
xmq5 mq_4 vbn mq_5 vss sg13_hv_nmos w=2.45u l=10u ng=1
xmq6 mq_5 vbn mq_6 vss sg13_hv_nmos w=2.45u l=10u ng=1
xmq7 mq_6 vbn mq_7 vss sg13_hv_nmos w=2.45u l=10u ng=1
xmq8 mq_7 vbn mq_8 vss sg13_hv_nmos w=2.45u l=10u ng=1
xmq9 mq_8 vbn mq_9 vss sg13_hv_nmos w=2.45u l=10u ng=1
xmq10 mq_9 vbn mq_10 vss sg13_hv_nmos w=2.45u l=10u ng=1
xmq11 mq_10 vbn mq_11 vss sg13_hv_nmos w=2.45u l=10u ng=1
xmq12 mq_11 vbn vss vss sg13_hv_nmos w=2.45u l=10u ng=1

* start-up
* y is low after power-down or a dead supply, so xms2 pushes current into vbn until the core's
* own copy on xmy lifts y. nothing in this group conducts once y is up.
* xms2 is four 0.5/10 units in series (w/l of 1/80) to soften the kick, so vbn
* overshoots to 1.2 V at fast instead of 1.78 V and the loads turn on gently;
* xmy copies a fifth of the core current, and xmyc keeps y low against the well
* coupling of a fast ramp.
xms1 si enb vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xms2a vbn y s_1 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xms2b s_1 y s_2 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xms2c s_2 y s_3 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xms2d s_3 y si vdd sg13_hv_pmos w=0.5u l=10u ng=1
xmy y pg vdd vdd sg13_hv_pmos w=2u l=2u ng=1
xmyr y enb vss vss sg13_hv_nmos w=0.5u l=1u ng=1
xmyc vss y vss vss sg13_hv_nmos w=4u l=4u ng=1

* power-down gating, small switches: only xgs carries current when closed,
* the core branch of 80 nA.
* xgs opens the 80 um of xm2 from vbn, whose leakage would otherwise reach 0.7 nA at ff and 70 C
xgp1 pg en vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xgp2 vbp en vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xgn vbn enb vss vss sg13_hv_nmos w=1u l=1u ng=1
xgs dm enb vbn vdd sg13_hv_pmos w=1u l=2u ng=1
.ends bias
