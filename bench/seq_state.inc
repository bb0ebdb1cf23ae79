* Start state of the sequencer (nagtick_seq, as bench/whole.sp and bench/inject.sp instantiate it at
* xdut.xseq): injection mode, CLKS low, count sq = 4 sq2 + 2 sq1 + sq0 with each bit 0 or 1, set by
* the including deck as .param sq0, sq1, sq2. The storage nodes and the table of states are in
* bench/seq_tr.sp's header: per flop, net5 is Q and net4 the master, which holds the flop's D while its
* clock is low. Bit 0 is clocked by CLKS (low here), so its master holds not q0; bit i is clocked by
* not q(i-1), so its master holds not q(i) while q(i-1) is high and q(i) while q(i-1) is low. Each
* loop's complement (net2, net6) is held too, so the operating point can't settle in the other state.
.param sm0={1-sq0}
.param sm1={sq0*(1-sq1)+(1-sq0)*sq1}
.param sm2={sq1*(1-sq2)+(1-sq1)*sq2}
.ic v(xdut.xseq.xq0_reg.net5)={sq0*vdd} v(xdut.xseq.xq0_reg.net2)={(1-sq0)*vdd} v(xdut.xseq.xq0_reg.net4)={sm0*vdd} v(xdut.xseq.xq0_reg.net6)={(1-sm0)*vdd}
.ic v(xdut.xseq.xq1_reg.net5)={sq1*vdd} v(xdut.xseq.xq1_reg.net2)={(1-sq1)*vdd} v(xdut.xseq.xq1_reg.net4)={sm1*vdd} v(xdut.xseq.xq1_reg.net6)={(1-sm1)*vdd}
.ic v(xdut.xseq.xq2_reg.net5)={sq2*vdd} v(xdut.xseq.xq2_reg.net2)={(1-sq2)*vdd} v(xdut.xseq.xq2_reg.net4)={sm2*vdd} v(xdut.xseq.xq2_reg.net6)={(1-sm2)*vdd}
* injection mode: sun = 1; its master holds D = EN (high) while its clock (not q2) is low
.ic v(xdut.xseq.xsun_reg.net5)={vdd} v(xdut.xseq.xsun_reg.net2)=0 v(xdut.xseq.xsun_reg.net4)={vdd} v(xdut.xseq.xsun_reg.net6)=0
* the peak request's latch (u_lat, gated by CLKS) holds 0 at the start states that the decks use
* (counts 0, 1 and 6 with CLKS low: no peak request pending)
.ic v(xdut.xseq.xu_lat.qint)=0 v(xdut.xseq.xu_lat.qint_b)={vdd}
