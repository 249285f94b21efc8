* segment: one tap_select and four pulse_generators

.subckt segment pre[3] pre[2] pre[1] pre[0] pre_b[3] pre_b[2] pre_b[1] pre_b[0]
+ main[3] main[2] main[1] main[0] main_b[3] main_b[2] main_b[1] main_b[0]
+ post[3] post[2] post[1] post[0] post_b[3] post_b[2] post_b[1] post_b[0]
+ tap[1] tap[0] sign ph[3] ph[2] ph[1] ph[0]
+ down_n[3] down_n[2] down_n[1] down_n[0] down_p[3] down_p[2] down_p[1] down_p[0] vdrv vdd vss

* tap and sign choice
Xselect pre[3] pre[2] pre[1] pre[0] pre_b[3] pre_b[2] pre_b[1] pre_b[0]
+ main[3] main[2] main[1] main[0] main_b[3] main_b[2] main_b[1] main_b[0]
+ post[3] post[2] post[1] post[0] post_b[3] post_b[2] post_b[1] post_b[0]
+ tap[1] tap[0] sign d[3] d[2] d[1] d[0] d_b[3] d_b[2] d_b[1] d_b[0] vdd vss tap_select

* generator k opens on ph[k] and closes on ph[k+1]
Xpulse0 d[0] d_b[0] ph[0] ph[1] down_n[0] down_p[0] vdrv vdd vss pulse_generator
Xpulse1 d[1] d_b[1] ph[1] ph[2] down_n[1] down_p[1] vdrv vdd vss pulse_generator
Xpulse2 d[2] d_b[2] ph[2] ph[3] down_n[2] down_p[2] vdrv vdd vss pulse_generator
Xpulse3 d[3] d_b[3] ph[3] ph[0] down_n[3] down_p[3] vdrv vdd vss pulse_generator

* wire estimates, tap_select to the generators
Cwire_d0 d[0] vss 10f
Cwire_d1 d[1] vss 10f
Cwire_d2 d[2] vss 10f
Cwire_d3 d[3] vss 10f
Cwire_d_b0 d_b[0] vss 10f
Cwire_d_b1 d_b[1] vss 10f
Cwire_d_b2 d_b[2] vss 10f
Cwire_d_b3 d_b[3] vss 10f

.ends segment
