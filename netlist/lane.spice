* tamseg transmitter slice and the lane around it

* Transmitter top: retimers, driver bias, twelve segments, output stage, pull-up bias and calibration replica.
* Wire loads are estimates for the blocks not drawn yet; each sits on the net it loads. The
* output stage is drawn, and its extraction holds the wiring of out_p and out_n.
.subckt tamseg_tx pre_word[7] pre_word[6] pre_word[5] pre_word[4] pre_word[3] pre_word[2]
+ pre_word[1] pre_word[0] main_word[7] main_word[6] main_word[5] main_word[4] main_word[3]
+ main_word[2] main_word[1] main_word[0] post_word[7] post_word[6] post_word[5] post_word[4]
+ post_word[3] post_word[2] post_word[1] post_word[0] clk8_in ph_in[3] ph_in[2] ph_in[1] ph_in[0]
+ seg_tap[23] seg_tap[22] seg_tap[21] seg_tap[20] seg_tap[19] seg_tap[18] seg_tap[17] seg_tap[16]
+ seg_tap[15] seg_tap[14] seg_tap[13] seg_tap[12] seg_tap[11] seg_tap[10] seg_tap[9] seg_tap[8]
+ seg_tap[7] seg_tap[6] seg_tap[5] seg_tap[4] seg_tap[3] seg_tap[2] seg_tap[1] seg_tap[0]
+ seg_sign[11] seg_sign[10] seg_sign[9] seg_sign[8] seg_sign[7] seg_sign[6] seg_sign[5]
+ seg_sign[4] seg_sign[3] seg_sign[2] seg_sign[1] seg_sign[0] pu_code[4] pu_code[3] pu_code[2]
+ pu_code[1] pu_code[0] cal_select cal_clk cal_result out_p out_n vdd vss

* clock buffers
xclk_ph0 ph_in[0] ph[0] vdd vss clock_buffer
xclk_ph1 ph_in[1] ph[1] vdd vss clock_buffer
xclk_ph2 ph_in[2] ph[2] vdd vss clock_buffer
xclk_ph3 ph_in[3] ph[3] vdd vss clock_buffer
xclk_clk8 clk8_in clk8 vdd vss clock_buffer
cw_ph0 ph[0] vss 150f
cw_ph1 ph[1] vss 150f
cw_ph2 ph[2] vss 150f
cw_ph3 ph[3] vss 150f
cw_clk8 clk8 vss 50f

* retimers, one per tap
xret_pre pre_word[7] pre_word[6] pre_word[5] pre_word[4] pre_word[3] pre_word[2] pre_word[1]
+ pre_word[0] clk8 ph[3] ph[2] ph[1] ph[0] pre4[3] pre4[2] pre4[1] pre4[0] pre4_b[3] pre4_b[2]
+ pre4_b[1] pre4_b[0] vdd vss retimer
xret_main main_word[7] main_word[6] main_word[5] main_word[4] main_word[3] main_word[2]
+ main_word[1] main_word[0] clk8 ph[3] ph[2] ph[1] ph[0] main4[3] main4[2] main4[1] main4[0]
+ main4_b[3] main4_b[2] main4_b[1] main4_b[0] vdd vss retimer
xret_post post_word[7] post_word[6] post_word[5] post_word[4] post_word[3] post_word[2]
+ post_word[1] post_word[0] clk8 ph[3] ph[2] ph[1] ph[0] post4[3] post4[2] post4[1] post4[0]
+ post4_b[3] post4_b[2] post4_b[1] post4_b[0] vdd vss retimer
cw_pre4_0 pre4[0] vss 100f
cw_pre4b_0 pre4_b[0] vss 100f
cw_pre4_1 pre4[1] vss 100f
cw_pre4b_1 pre4_b[1] vss 100f
cw_pre4_2 pre4[2] vss 100f
cw_pre4b_2 pre4_b[2] vss 100f
cw_pre4_3 pre4[3] vss 100f
cw_pre4b_3 pre4_b[3] vss 100f
cw_main4_0 main4[0] vss 100f
cw_main4b_0 main4_b[0] vss 100f
cw_main4_1 main4[1] vss 100f
cw_main4b_1 main4_b[1] vss 100f
cw_main4_2 main4[2] vss 100f
cw_main4b_2 main4_b[2] vss 100f
cw_main4_3 main4[3] vss 100f
cw_main4b_3 main4_b[3] vss 100f
cw_post4_0 post4[0] vss 100f
cw_post4b_0 post4_b[0] vss 100f
cw_post4_1 post4[1] vss 100f
cw_post4b_1 post4_b[1] vss 100f
cw_post4_2 post4[2] vss 100f
cw_post4b_2 post4_b[2] vss 100f
cw_post4_3 post4[3] vss 100f
cw_post4b_3 post4_b[3] vss 100f

* regulated high level of the pulses, run along all twelve segments and to the replica
xbias vdrv vdd vss driver_bias
cw_vdrv vdrv vss 300f

* segments
xseg0 pre4[3] pre4[2] pre4[1] pre4[0] pre4_b[3] pre4_b[2] pre4_b[1] pre4_b[0] main4[3] main4[2]
+ main4[1] main4[0] main4_b[3] main4_b[2] main4_b[1] main4_b[0] post4[3] post4[2] post4[1]
+ post4[0] post4_b[3] post4_b[2] post4_b[1] post4_b[0] seg_tap[1] seg_tap[0] seg_sign[0] ph[3]
+ ph[2] ph[1] ph[0] down_n[3] down_n[2] down_n[1] down_n[0] down_p[3] down_p[2] down_p[1]
+ down_p[0] vdrv vdd vss segment
xseg1 pre4[3] pre4[2] pre4[1] pre4[0] pre4_b[3] pre4_b[2] pre4_b[1] pre4_b[0] main4[3] main4[2]
+ main4[1] main4[0] main4_b[3] main4_b[2] main4_b[1] main4_b[0] post4[3] post4[2] post4[1]
+ post4[0] post4_b[3] post4_b[2] post4_b[1] post4_b[0] seg_tap[3] seg_tap[2] seg_sign[1] ph[3]
+ ph[2] ph[1] ph[0] down_n[7] down_n[6] down_n[5] down_n[4] down_p[7] down_p[6] down_p[5]
+ down_p[4] vdrv vdd vss segment
xseg2 pre4[3] pre4[2] pre4[1] pre4[0] pre4_b[3] pre4_b[2] pre4_b[1] pre4_b[0] main4[3] main4[2]
+ main4[1] main4[0] main4_b[3] main4_b[2] main4_b[1] main4_b[0] post4[3] post4[2] post4[1]
+ post4[0] post4_b[3] post4_b[2] post4_b[1] post4_b[0] seg_tap[5] seg_tap[4] seg_sign[2] ph[3]
+ ph[2] ph[1] ph[0] down_n[11] down_n[10] down_n[9] down_n[8] down_p[11] down_p[10] down_p[9]
+ down_p[8] vdrv vdd vss segment
xseg3 pre4[3] pre4[2] pre4[1] pre4[0] pre4_b[3] pre4_b[2] pre4_b[1] pre4_b[0] main4[3] main4[2]
+ main4[1] main4[0] main4_b[3] main4_b[2] main4_b[1] main4_b[0] post4[3] post4[2] post4[1]
+ post4[0] post4_b[3] post4_b[2] post4_b[1] post4_b[0] seg_tap[7] seg_tap[6] seg_sign[3] ph[3]
+ ph[2] ph[1] ph[0] down_n[15] down_n[14] down_n[13] down_n[12] down_p[15] down_p[14] down_p[13]
+ down_p[12] vdrv vdd vss segment
xseg4 pre4[3] pre4[2] pre4[1] pre4[0] pre4_b[3] pre4_b[2] pre4_b[1] pre4_b[0] main4[3] main4[2]
+ main4[1] main4[0] main4_b[3] main4_b[2] main4_b[1] main4_b[0] post4[3] post4[2] post4[1]
+ post4[0] post4_b[3] post4_b[2] post4_b[1] post4_b[0] seg_tap[9] seg_tap[8] seg_sign[4] ph[3]
+ ph[2] ph[1] ph[0] down_n[19] down_n[18] down_n[17] down_n[16] down_p[19] down_p[18] down_p[17]
+ down_p[16] vdrv vdd vss segment
xseg5 pre4[3] pre4[2] pre4[1] pre4[0] pre4_b[3] pre4_b[2] pre4_b[1] pre4_b[0] main4[3] main4[2]
+ main4[1] main4[0] main4_b[3] main4_b[2] main4_b[1] main4_b[0] post4[3] post4[2] post4[1]
+ post4[0] post4_b[3] post4_b[2] post4_b[1] post4_b[0] seg_tap[11] seg_tap[10] seg_sign[5] ph[3]
+ ph[2] ph[1] ph[0] down_n[23] down_n[22] down_n[21] down_n[20] down_p[23] down_p[22] down_p[21]
+ down_p[20] vdrv vdd vss segment
xseg6 pre4[3] pre4[2] pre4[1] pre4[0] pre4_b[3] pre4_b[2] pre4_b[1] pre4_b[0] main4[3] main4[2]
+ main4[1] main4[0] main4_b[3] main4_b[2] main4_b[1] main4_b[0] post4[3] post4[2] post4[1]
+ post4[0] post4_b[3] post4_b[2] post4_b[1] post4_b[0] seg_tap[13] seg_tap[12] seg_sign[6] ph[3]
+ ph[2] ph[1] ph[0] down_n[27] down_n[26] down_n[25] down_n[24] down_p[27] down_p[26] down_p[25]
+ down_p[24] vdrv vdd vss segment
xseg7 pre4[3] pre4[2] pre4[1] pre4[0] pre4_b[3] pre4_b[2] pre4_b[1] pre4_b[0] main4[3] main4[2]
+ main4[1] main4[0] main4_b[3] main4_b[2] main4_b[1] main4_b[0] post4[3] post4[2] post4[1]
+ post4[0] post4_b[3] post4_b[2] post4_b[1] post4_b[0] seg_tap[15] seg_tap[14] seg_sign[7] ph[3]
+ ph[2] ph[1] ph[0] down_n[31] down_n[30] down_n[29] down_n[28] down_p[31] down_p[30] down_p[29]
+ down_p[28] vdrv vdd vss segment
xseg8 pre4[3] pre4[2] pre4[1] pre4[0] pre4_b[3] pre4_b[2] pre4_b[1] pre4_b[0] main4[3] main4[2]
+ main4[1] main4[0] main4_b[3] main4_b[2] main4_b[1] main4_b[0] post4[3] post4[2] post4[1]
+ post4[0] post4_b[3] post4_b[2] post4_b[1] post4_b[0] seg_tap[17] seg_tap[16] seg_sign[8] ph[3]
+ ph[2] ph[1] ph[0] down_n[35] down_n[34] down_n[33] down_n[32] down_p[35] down_p[34] down_p[33]
+ down_p[32] vdrv vdd vss segment
xseg9 pre4[3] pre4[2] pre4[1] pre4[0] pre4_b[3] pre4_b[2] pre4_b[1] pre4_b[0] main4[3] main4[2]
+ main4[1] main4[0] main4_b[3] main4_b[2] main4_b[1] main4_b[0] post4[3] post4[2] post4[1]
+ post4[0] post4_b[3] post4_b[2] post4_b[1] post4_b[0] seg_tap[19] seg_tap[18] seg_sign[9] ph[3]
+ ph[2] ph[1] ph[0] down_n[39] down_n[38] down_n[37] down_n[36] down_p[39] down_p[38] down_p[37]
+ down_p[36] vdrv vdd vss segment
xseg10 pre4[3] pre4[2] pre4[1] pre4[0] pre4_b[3] pre4_b[2] pre4_b[1] pre4_b[0] main4[3] main4[2]
+ main4[1] main4[0] main4_b[3] main4_b[2] main4_b[1] main4_b[0] post4[3] post4[2] post4[1]
+ post4[0] post4_b[3] post4_b[2] post4_b[1] post4_b[0] seg_tap[21] seg_tap[20] seg_sign[10] ph[3]
+ ph[2] ph[1] ph[0] down_n[43] down_n[42] down_n[41] down_n[40] down_p[43] down_p[42] down_p[41]
+ down_p[40] vdrv vdd vss segment
xseg11 pre4[3] pre4[2] pre4[1] pre4[0] pre4_b[3] pre4_b[2] pre4_b[1] pre4_b[0] main4[3] main4[2]
+ main4[1] main4[0] main4_b[3] main4_b[2] main4_b[1] main4_b[0] post4[3] post4[2] post4[1]
+ post4[0] post4_b[3] post4_b[2] post4_b[1] post4_b[0] seg_tap[23] seg_tap[22] seg_sign[11] ph[3]
+ ph[2] ph[1] ph[0] down_n[47] down_n[46] down_n[45] down_n[44] down_p[47] down_p[46] down_p[45]
+ down_p[44] vdrv vdd vss segment

* pulse node to MUX gate wiring
cw_dn0 down_n[0] vss 10f
cw_dp0 down_p[0] vss 10f
cw_dn1 down_n[1] vss 10f
cw_dp1 down_p[1] vss 10f
cw_dn2 down_n[2] vss 10f
cw_dp2 down_p[2] vss 10f
cw_dn3 down_n[3] vss 10f
cw_dp3 down_p[3] vss 10f
cw_dn4 down_n[4] vss 10f
cw_dp4 down_p[4] vss 10f
cw_dn5 down_n[5] vss 10f
cw_dp5 down_p[5] vss 10f
cw_dn6 down_n[6] vss 10f
cw_dp6 down_p[6] vss 10f
cw_dn7 down_n[7] vss 10f
cw_dp7 down_p[7] vss 10f
cw_dn8 down_n[8] vss 10f
cw_dp8 down_p[8] vss 10f
cw_dn9 down_n[9] vss 10f
cw_dp9 down_p[9] vss 10f
cw_dn10 down_n[10] vss 10f
cw_dp10 down_p[10] vss 10f
cw_dn11 down_n[11] vss 10f
cw_dp11 down_p[11] vss 10f
cw_dn12 down_n[12] vss 10f
cw_dp12 down_p[12] vss 10f
cw_dn13 down_n[13] vss 10f
cw_dp13 down_p[13] vss 10f
cw_dn14 down_n[14] vss 10f
cw_dp14 down_p[14] vss 10f
cw_dn15 down_n[15] vss 10f
cw_dp15 down_p[15] vss 10f
cw_dn16 down_n[16] vss 10f
cw_dp16 down_p[16] vss 10f
cw_dn17 down_n[17] vss 10f
cw_dp17 down_p[17] vss 10f
cw_dn18 down_n[18] vss 10f
cw_dp18 down_p[18] vss 10f
cw_dn19 down_n[19] vss 10f
cw_dp19 down_p[19] vss 10f
cw_dn20 down_n[20] vss 10f
cw_dp20 down_p[20] vss 10f
cw_dn21 down_n[21] vss 10f
cw_dp21 down_p[21] vss 10f
cw_dn22 down_n[22] vss 10f
cw_dp22 down_p[22] vss 10f
cw_dn23 down_n[23] vss 10f
cw_dp23 down_p[23] vss 10f
cw_dn24 down_n[24] vss 10f
cw_dp24 down_p[24] vss 10f
cw_dn25 down_n[25] vss 10f
cw_dp25 down_p[25] vss 10f
cw_dn26 down_n[26] vss 10f
cw_dp26 down_p[26] vss 10f
cw_dn27 down_n[27] vss 10f
cw_dp27 down_p[27] vss 10f
cw_dn28 down_n[28] vss 10f
cw_dp28 down_p[28] vss 10f
cw_dn29 down_n[29] vss 10f
cw_dp29 down_p[29] vss 10f
cw_dn30 down_n[30] vss 10f
cw_dp30 down_p[30] vss 10f
cw_dn31 down_n[31] vss 10f
cw_dp31 down_p[31] vss 10f
cw_dn32 down_n[32] vss 10f
cw_dp32 down_p[32] vss 10f
cw_dn33 down_n[33] vss 10f
cw_dp33 down_p[33] vss 10f
cw_dn34 down_n[34] vss 10f
cw_dp34 down_p[34] vss 10f
cw_dn35 down_n[35] vss 10f
cw_dp35 down_p[35] vss 10f
cw_dn36 down_n[36] vss 10f
cw_dp36 down_p[36] vss 10f
cw_dn37 down_n[37] vss 10f
cw_dp37 down_p[37] vss 10f
cw_dn38 down_n[38] vss 10f
cw_dp38 down_p[38] vss 10f
cw_dn39 down_n[39] vss 10f
cw_dp39 down_p[39] vss 10f
cw_dn40 down_n[40] vss 10f
cw_dp40 down_p[40] vss 10f
cw_dn41 down_n[41] vss 10f
cw_dp41 down_p[41] vss 10f
cw_dn42 down_n[42] vss 10f
cw_dp42 down_p[42] vss 10f
cw_dn43 down_n[43] vss 10f
cw_dp43 down_p[43] vss 10f
cw_dn44 down_n[44] vss 10f
cw_dp44 down_p[44] vss 10f
cw_dn45 down_n[45] vss 10f
cw_dp45 down_p[45] vss 10f
cw_dn46 down_n[46] vss 10f
cw_dp46 down_p[46] vss 10f
cw_dn47 down_n[47] vss 10f
cw_dp47 down_p[47] vss 10f

* output stage and pull-up bias
xdrv down_n[47] down_n[46] down_n[45] down_n[44] down_n[43] down_n[42] down_n[41] down_n[40]
+ down_n[39] down_n[38] down_n[37] down_n[36] down_n[35] down_n[34] down_n[33] down_n[32]
+ down_n[31] down_n[30] down_n[29] down_n[28] down_n[27] down_n[26] down_n[25] down_n[24]
+ down_n[23] down_n[22] down_n[21] down_n[20] down_n[19] down_n[18] down_n[17] down_n[16]
+ down_n[15] down_n[14] down_n[13] down_n[12] down_n[11] down_n[10] down_n[9] down_n[8] down_n[7]
+ down_n[6] down_n[5] down_n[4] down_n[3] down_n[2] down_n[1] down_n[0] down_p[47] down_p[46]
+ down_p[45] down_p[44] down_p[43] down_p[42] down_p[41] down_p[40] down_p[39] down_p[38]
+ down_p[37] down_p[36] down_p[35] down_p[34] down_p[33] down_p[32] down_p[31] down_p[30]
+ down_p[29] down_p[28] down_p[27] down_p[26] down_p[25] down_p[24] down_p[23] down_p[22]
+ down_p[21] down_p[20] down_p[19] down_p[18] down_p[17] down_p[16] down_p[15] down_p[14]
+ down_p[13] down_p[12] down_p[11] down_p[10] down_p[9] down_p[8] down_p[7] down_p[6] down_p[5]
+ down_p[4] down_p[3] down_p[2] down_p[1] down_p[0] pu_g[4] pu_g[3] pu_g[2] pu_g[1] pu_g[0] out_p
+ out_n vdd vss output_stage
xpub pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0] pu_g[4] pu_g[3] pu_g[2] pu_g[1]
+ pu_g[0] vdd vss pullup_bias

* calibration replica and comparator
xrep pu_g[4] pu_g[3] pu_g[2] pu_g[1] pu_g[0] cal_select vdrv cal_inp cal_inn vdd vss replica
xcmp cal_inp cal_inn cal_clk cal_result vdd vss strongarm

* near-end pads
xpad_p out_p vdd vss pad_esd
xpad_n out_n vdd vss pad_esd
.ends tamseg_tx

* Lane: bench drivers standing for the clock source and the logic, the transmitter,
* the channel and the far-end pads. The 100 ohm receiver is the deck's own. The transmitter
* has its own vdd and vss (vss_ip), so that a package can stand between them and the bench.
.subckt lane pre_src[7] pre_src[6] pre_src[5] pre_src[4] pre_src[3] pre_src[2] pre_src[1]
+ pre_src[0] main_src[7] main_src[6] main_src[5] main_src[4] main_src[3] main_src[2] main_src[1]
+ main_src[0] post_src[7] post_src[6] post_src[5] post_src[4] post_src[3] post_src[2] post_src[1]
+ post_src[0] clk8_src ph_src[3] ph_src[2] ph_src[1] ph_src[0] tap_src[23] tap_src[22] tap_src[21]
+ tap_src[20] tap_src[19] tap_src[18] tap_src[17] tap_src[16] tap_src[15] tap_src[14] tap_src[13]
+ tap_src[12] tap_src[11] tap_src[10] tap_src[9] tap_src[8] tap_src[7] tap_src[6] tap_src[5]
+ tap_src[4] tap_src[3] tap_src[2] tap_src[1] tap_src[0] sign_src[11] sign_src[10] sign_src[9]
+ sign_src[8] sign_src[7] sign_src[6] sign_src[5] sign_src[4] sign_src[3] sign_src[2] sign_src[1]
+ sign_src[0] code_src[4] code_src[3] code_src[2] code_src[1] code_src[0] select_src cal_clk_src
+ cal_result out_p out_n rx_p rx_n vdd vdd_bench vss vss_ip

* clock sources
xbuf_ph0 ph_in[0] ph_src[0] vdd_bench vss sg13g2_buf_4
xbuf_ph1 ph_in[1] ph_src[1] vdd_bench vss sg13g2_buf_4
xbuf_ph2 ph_in[2] ph_src[2] vdd_bench vss sg13g2_buf_4
xbuf_ph3 ph_in[3] ph_src[3] vdd_bench vss sg13g2_buf_4
xbuf_clk8 clk8_in clk8_src vdd_bench vss sg13g2_buf_4
xbuf_calclk cal_clk cal_clk_src vdd_bench vss sg13g2_buf_4

* word bits from the logic
xbuf_pre0 pre_word[0] pre_src[0] vdd_bench vss sg13g2_buf_2
cw_pre_word0 pre_word[0] vss 20f
xbuf_pre1 pre_word[1] pre_src[1] vdd_bench vss sg13g2_buf_2
cw_pre_word1 pre_word[1] vss 20f
xbuf_pre2 pre_word[2] pre_src[2] vdd_bench vss sg13g2_buf_2
cw_pre_word2 pre_word[2] vss 20f
xbuf_pre3 pre_word[3] pre_src[3] vdd_bench vss sg13g2_buf_2
cw_pre_word3 pre_word[3] vss 20f
xbuf_pre4 pre_word[4] pre_src[4] vdd_bench vss sg13g2_buf_2
cw_pre_word4 pre_word[4] vss 20f
xbuf_pre5 pre_word[5] pre_src[5] vdd_bench vss sg13g2_buf_2
cw_pre_word5 pre_word[5] vss 20f
xbuf_pre6 pre_word[6] pre_src[6] vdd_bench vss sg13g2_buf_2
cw_pre_word6 pre_word[6] vss 20f
xbuf_pre7 pre_word[7] pre_src[7] vdd_bench vss sg13g2_buf_2
cw_pre_word7 pre_word[7] vss 20f
xbuf_main0 main_word[0] main_src[0] vdd_bench vss sg13g2_buf_2
cw_main_word0 main_word[0] vss 20f
xbuf_main1 main_word[1] main_src[1] vdd_bench vss sg13g2_buf_2
cw_main_word1 main_word[1] vss 20f
xbuf_main2 main_word[2] main_src[2] vdd_bench vss sg13g2_buf_2
cw_main_word2 main_word[2] vss 20f
xbuf_main3 main_word[3] main_src[3] vdd_bench vss sg13g2_buf_2
cw_main_word3 main_word[3] vss 20f
xbuf_main4 main_word[4] main_src[4] vdd_bench vss sg13g2_buf_2
cw_main_word4 main_word[4] vss 20f
xbuf_main5 main_word[5] main_src[5] vdd_bench vss sg13g2_buf_2
cw_main_word5 main_word[5] vss 20f
xbuf_main6 main_word[6] main_src[6] vdd_bench vss sg13g2_buf_2
cw_main_word6 main_word[6] vss 20f
xbuf_main7 main_word[7] main_src[7] vdd_bench vss sg13g2_buf_2
cw_main_word7 main_word[7] vss 20f
xbuf_post0 post_word[0] post_src[0] vdd_bench vss sg13g2_buf_2
cw_post_word0 post_word[0] vss 20f
xbuf_post1 post_word[1] post_src[1] vdd_bench vss sg13g2_buf_2
cw_post_word1 post_word[1] vss 20f
xbuf_post2 post_word[2] post_src[2] vdd_bench vss sg13g2_buf_2
cw_post_word2 post_word[2] vss 20f
xbuf_post3 post_word[3] post_src[3] vdd_bench vss sg13g2_buf_2
cw_post_word3 post_word[3] vss 20f
xbuf_post4 post_word[4] post_src[4] vdd_bench vss sg13g2_buf_2
cw_post_word4 post_word[4] vss 20f
xbuf_post5 post_word[5] post_src[5] vdd_bench vss sg13g2_buf_2
cw_post_word5 post_word[5] vss 20f
xbuf_post6 post_word[6] post_src[6] vdd_bench vss sg13g2_buf_2
cw_post_word6 post_word[6] vss 20f
xbuf_post7 post_word[7] post_src[7] vdd_bench vss sg13g2_buf_2
cw_post_word7 post_word[7] vss 20f

* static register bits, through the source resistance of a register output
rtap0 seg_tap[0] tap_src[0] 1k
rtap1 seg_tap[1] tap_src[1] 1k
rtap2 seg_tap[2] tap_src[2] 1k
rtap3 seg_tap[3] tap_src[3] 1k
rtap4 seg_tap[4] tap_src[4] 1k
rtap5 seg_tap[5] tap_src[5] 1k
rtap6 seg_tap[6] tap_src[6] 1k
rtap7 seg_tap[7] tap_src[7] 1k
rtap8 seg_tap[8] tap_src[8] 1k
rtap9 seg_tap[9] tap_src[9] 1k
rtap10 seg_tap[10] tap_src[10] 1k
rtap11 seg_tap[11] tap_src[11] 1k
rtap12 seg_tap[12] tap_src[12] 1k
rtap13 seg_tap[13] tap_src[13] 1k
rtap14 seg_tap[14] tap_src[14] 1k
rtap15 seg_tap[15] tap_src[15] 1k
rtap16 seg_tap[16] tap_src[16] 1k
rtap17 seg_tap[17] tap_src[17] 1k
rtap18 seg_tap[18] tap_src[18] 1k
rtap19 seg_tap[19] tap_src[19] 1k
rtap20 seg_tap[20] tap_src[20] 1k
rtap21 seg_tap[21] tap_src[21] 1k
rtap22 seg_tap[22] tap_src[22] 1k
rtap23 seg_tap[23] tap_src[23] 1k
rsign0 seg_sign[0] sign_src[0] 1k
rsign1 seg_sign[1] sign_src[1] 1k
rsign2 seg_sign[2] sign_src[2] 1k
rsign3 seg_sign[3] sign_src[3] 1k
rsign4 seg_sign[4] sign_src[4] 1k
rsign5 seg_sign[5] sign_src[5] 1k
rsign6 seg_sign[6] sign_src[6] 1k
rsign7 seg_sign[7] sign_src[7] 1k
rsign8 seg_sign[8] sign_src[8] 1k
rsign9 seg_sign[9] sign_src[9] 1k
rsign10 seg_sign[10] sign_src[10] 1k
rsign11 seg_sign[11] sign_src[11] 1k
rcode0 pu_code[0] code_src[0] 1k
rcode1 pu_code[1] code_src[1] 1k
rcode2 pu_code[2] code_src[2] 1k
rcode3 pu_code[3] code_src[3] 1k
rcode4 pu_code[4] code_src[4] 1k
rselect cal_select select_src 1k

xtx pre_word[7] pre_word[6] pre_word[5] pre_word[4] pre_word[3] pre_word[2] pre_word[1]
+ pre_word[0] main_word[7] main_word[6] main_word[5] main_word[4] main_word[3] main_word[2]
+ main_word[1] main_word[0] post_word[7] post_word[6] post_word[5] post_word[4] post_word[3]
+ post_word[2] post_word[1] post_word[0] clk8_in ph_in[3] ph_in[2] ph_in[1] ph_in[0] seg_tap[23]
+ seg_tap[22] seg_tap[21] seg_tap[20] seg_tap[19] seg_tap[18] seg_tap[17] seg_tap[16] seg_tap[15]
+ seg_tap[14] seg_tap[13] seg_tap[12] seg_tap[11] seg_tap[10] seg_tap[9] seg_tap[8] seg_tap[7]
+ seg_tap[6] seg_tap[5] seg_tap[4] seg_tap[3] seg_tap[2] seg_tap[1] seg_tap[0] seg_sign[11]
+ seg_sign[10] seg_sign[9] seg_sign[8] seg_sign[7] seg_sign[6] seg_sign[5] seg_sign[4] seg_sign[3]
+ seg_sign[2] seg_sign[1] seg_sign[0] pu_code[4] pu_code[3] pu_code[2] pu_code[1] pu_code[0]
+ cal_select cal_clk cal_result out_p out_n vdd vss_ip tamseg_tx

* channel and far-end pads
xch out_p out_n rx_p rx_n vss channel
xpad_rxp rx_p vdd_bench vss pad_esd
xpad_rxn rx_n vdd_bench vss pad_esd
.ends lane
