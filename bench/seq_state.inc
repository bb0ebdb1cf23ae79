* Start state of the sequencer (nagtick_seq, as bench/whole.sp, bench/inject.sp and bench/enable.sp
* instantiate it at xdut.xseq): injection mode, CLKS low, set by the including deck as .param sq0, sq1,
* sq2 (each 0 or 1), sq = 4 sq2 + 2 sq1 + sq0: the pulse pair comes on the falling CLKS edge after
* 7 - sq rising edges and the rising edge after it, as the decks count (from sq = 6: the rising edge,
* then FIRE_V on the falling edge at T, FIRE_P at 1.5 T). The sequencer counts on rising CLKS edges and
* fires in its count 0 (valley) and 1 (peak), so the stored count is c = sq + 1 (mod 8):
* c0 = not sq0, c1 = sq1 xor sq0, c2 = sq2 xor (sq1 and sq0). The storage nodes and the table of states
* are in bench/seq_tr.sp's header: per flop, net5 is Q and net4 the master, which holds Q while the
* flop's clock is high and its D while the clock is low. Bit 0 is clocked by CLKS buffered (low here),
* so its master holds not c0; bit i is clocked by not c(i-1), so its master holds not c(i) while
* c(i-1) is high and c(i) while c(i-1) is low. Each loop's complement (net2, net6) is held too, so the
* operating point can't settle in the other state.
.param sc0={1-sq0}
.param sc1={sq1*(1-sq0)+(1-sq1)*sq0}
.param sc2={sq2*(1-sq1*sq0)+(1-sq2)*sq1*sq0}
.param sm0={1-sc0}
.param sm1={sc0*(1-sc1)+(1-sc0)*sc1}
.param sm2={sc1*(1-sc2)+(1-sc1)*sc2}
.ic v(xdut.xseq.xq0_reg.net5)={sc0*vdd} v(xdut.xseq.xq0_reg.net2)={(1-sc0)*vdd} v(xdut.xseq.xq0_reg.net4)={sm0*vdd} v(xdut.xseq.xq0_reg.net6)={(1-sm0)*vdd}
.ic v(xdut.xseq.xq1_reg.net5)={sc1*vdd} v(xdut.xseq.xq1_reg.net2)={(1-sc1)*vdd} v(xdut.xseq.xq1_reg.net4)={sm1*vdd} v(xdut.xseq.xq1_reg.net6)={(1-sm1)*vdd}
.ic v(xdut.xseq.xq2_reg.net5)={sc2*vdd} v(xdut.xseq.xq2_reg.net2)={(1-sc2)*vdd} v(xdut.xseq.xq2_reg.net4)={sm2*vdd} v(xdut.xseq.xq2_reg.net6)={(1-sm2)*vdd}
* injection mode: the start-up flag's set-reset pair and latch hold seen = 1, sun = 1 (nets of
* nagtick_seq) and SU = 0 (a net of the top, nagtick or its metered copy, at xdut)
.ic v(xdut.xseq.seen)={vdd} v(xdut.xseq.seen_b)=0 v(xdut.xseq.sun)={vdd} v(xdut.SU)=0
