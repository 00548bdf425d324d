* inner nodes of the pmos tail stacks of the channel xdut at vdd, where the
* junction leakage into their wells holds them in power-down; from ground
* they snap up at the enable edge and stop the step control
.ic v(xdut.xota1.m3a_1)={vdd} v(xdut.xota1.m3a_2)={vdd} v(xdut.xota1.m3a_3)={vdd} v(xdut.xota1.m3a_4)={vdd} v(xdut.xota1.m3a_5)={vdd} v(xdut.xota1.m3a_6)={vdd}
.ic v(xdut.xota1.m3b_1)={vdd} v(xdut.xota1.m3b_2)={vdd} v(xdut.xota1.m3b_3)={vdd} v(xdut.xota1.m3b_4)={vdd} v(xdut.xota1.m3b_5)={vdd} v(xdut.xota1.m3b_6)={vdd}
.ic v(xdut.xotaq.m3a_1)={vdd} v(xdut.xotaq.m3a_2)={vdd} v(xdut.xotaq.m3a_3)={vdd} v(xdut.xotaq.m3a_4)={vdd} v(xdut.xotaq.m3a_5)={vdd} v(xdut.xotaq.m3a_6)={vdd}
.ic v(xdut.xotaq.m3b_1)={vdd} v(xdut.xotaq.m3b_2)={vdd} v(xdut.xotaq.m3b_3)={vdd} v(xdut.xotaq.m3b_4)={vdd} v(xdut.xotaq.m3b_5)={vdd} v(xdut.xotaq.m3b_6)={vdd}
.ic v(xdut.xota3.m3a_1)={vdd} v(xdut.xota3.m3a_2)={vdd} v(xdut.xota3.m3a_3)={vdd} v(xdut.xota3.m3a_4)={vdd} v(xdut.xota3.m3a_5)={vdd} v(xdut.xota3.m3a_6)={vdd}
.ic v(xdut.xota3.m3b_1)={vdd} v(xdut.xota3.m3b_2)={vdd} v(xdut.xota3.m3b_3)={vdd} v(xdut.xota3.m3b_4)={vdd} v(xdut.xota3.m3b_5)={vdd} v(xdut.xota3.m3b_6)={vdd}
.ic v(xdut.xota2.m3a_1)={vdd} v(xdut.xota2.m3a_2)={vdd} v(xdut.xota2.m3a_3)={vdd} v(xdut.xota2.m3a_4)={vdd} v(xdut.xota2.m3a_5)={vdd} v(xdut.xota2.m3a_6)={vdd}
.ic v(xdut.xota2.m3b_1)={vdd} v(xdut.xota2.m3b_2)={vdd} v(xdut.xota2.m3b_3)={vdd} v(xdut.xota2.m3b_4)={vdd} v(xdut.xota2.m3b_5)={vdd} v(xdut.xota2.m3b_6)={vdd}
.ic v(xdut.xbias.mp_1)={vdd} v(xdut.xbias.mp_2)={vdd} v(xdut.xbias.mp_3)={vdd} v(xdut.xbias.mp_4)={vdd} v(xdut.xbias.mp_5)={vdd} v(xdut.xbias.mp_6)={vdd}
.ic v(xdut.xcmfb1.mt_1)={vdd} v(xdut.xcmfb1.mt_2)={vdd} v(xdut.xcmfb1.mt_3)={vdd} v(xdut.xcmfb1.mt_4)={vdd} v(xdut.xcmfb1.mt_5)={vdd} v(xdut.xcmfb1.mt_6)={vdd}
.ic v(xdut.xcmfb2.mt_1)={vdd} v(xdut.xcmfb2.mt_2)={vdd} v(xdut.xcmfb2.mt_3)={vdd} v(xdut.xcmfb2.mt_4)={vdd} v(xdut.xcmfb2.mt_5)={vdd} v(xdut.xcmfb2.mt_6)={vdd}
