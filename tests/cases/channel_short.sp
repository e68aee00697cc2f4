* short twinax case, half the bench channel's ladder
* the fixed ctle over-equalises it, so its first post-cursor at the latch inputs is negative.
* channel_section and delay_250ps come from spice/channel.sp, which the deck includes first.
.subckt channel_short in_p in_n out_p out_n gnd
x1 in_p in_n l1_p l1_n gnd channel_section
x2 l1_p l1_n l2_p l2_n gnd channel_section
x3 l2_p l2_n l3_p l3_n gnd channel_section
x4 l3_p l3_n l4_p l4_n gnd channel_section
x5 l4_p l4_n l5_p l5_n gnd channel_section
x6 l5_p l5_n l6_p l6_n gnd channel_section

* lossless delay behind the ladder, half the bench channel's
xdelay_p1 l6_p m_p gnd delay_250ps
xdelay_p2 m_p out_p gnd delay_250ps
xdelay_n1 l6_n m_n gnd delay_250ps
xdelay_n2 m_n out_n gnd delay_250ps
.ends channel_short
