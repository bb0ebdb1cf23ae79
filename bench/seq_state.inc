* Start state of the sequencer (nagtick_seq, as bench/whole.sp, bench/inject.sp and bench/enable.sp
* instantiate it at xdut.xseq): injection mode, CLKS low, count sq = 4 sq2 + 2 sq1 + sq0 with each bit 0
* or 1, set by the including deck as .param sq0, sq1, sq2. The count advances on falling CLKS edges and
* the pulse pair fires on the falling edge that makes the count 7 and the rising edge after it, so from
* count sq with CLKS low the pair comes after 7 - sq falling edges. The storage nodes and the table of
* states are in bench/seq_tr.sp's header: per flop, net5 is Q and net4 the master, which holds Q while
* the flop's clock is high and its D while the clock is low. Bit 0 is clocked by not CLKS (high here),
* so its master holds q0; bit i is clocked by not q(i-1), so its master holds not q(i) while q(i-1) is
* high and q(i) while q(i-1) is low. Each loop's complement (net2, net6) is held too, so the operating
* point can't settle in the other state.
.param sm0={sq0}
.param sm1={sq0*(1-sq1)+(1-sq0)*sq1}
.param sm2={sq1*(1-sq2)+(1-sq1)*sq2}
.ic v(xdut.xseq.xq0_reg.net5)={sq0*vdd} v(xdut.xseq.xq0_reg.net2)={(1-sq0)*vdd} v(xdut.xseq.xq0_reg.net4)={sm0*vdd} v(xdut.xseq.xq0_reg.net6)={(1-sm0)*vdd}
.ic v(xdut.xseq.xq1_reg.net5)={sq1*vdd} v(xdut.xseq.xq1_reg.net2)={(1-sq1)*vdd} v(xdut.xseq.xq1_reg.net4)={sm1*vdd} v(xdut.xseq.xq1_reg.net6)={(1-sm1)*vdd}
.ic v(xdut.xseq.xq2_reg.net5)={sq2*vdd} v(xdut.xseq.xq2_reg.net2)={(1-sq2)*vdd} v(xdut.xseq.xq2_reg.net4)={sm2*vdd} v(xdut.xseq.xq2_reg.net6)={(1-sm2)*vdd}
* injection mode: the start-up flag's set-reset pair and latch hold seen = 1, sun = 1 (nets of
* nagtick_seq) and SU = 0 (a net of the top, nagtick or its metered copy, at xdut)
.ic v(xdut.xseq.seen)={vdd} v(xdut.xseq.seen_b)=0 v(xdut.xseq.sun)={vdd} v(xdut.SU)=0
