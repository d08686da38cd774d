Smoke test of the extracted tile8x8 with its own drivers: the word of row 3 and group 1 written and read back twice, bit 0 (xc3_1) with 1 and bit 1 (xc3_5) with 0, then the complement

xdut en0 en1 en2 en3 en4 en5 en6 en7 col0 col1 col2 col3 pre_n rd wr sae boost din0 din1 dout0 dout1 vppn vn vdd vss tile8x8

* well junctions of vppn and of the isolated well, which extraction does not see
.include "$ROOT/build/netlist/tile8x8_wells.spice"

* supplies, row 3 and group 1
vvdd vdd 0 {vdd}
vvss vss 0 0
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0
ven7 en7 0 0
vcol0 col0 0 0
vcol1 col1 0 {vdd}
vcol2 col2 0 0
vcol3 col3 0 0

* Each pair of cycles is a write and a read with the phases of the column timing table at ss_cold.
* Write: precharge off at 1 ns, wr at 15 ns, the 10 ns wordline pulse 26 ns later while the CAL
* driver holds the written CAL low, precharge back on 20 ns after the pulse. Read from 100 ns:
* precharge off, rd 14 ns later starts the discharge, the wordline 37 ns after rd for the longest
* pulse of 50 ns, sae 20 ns after the wordline and held 100 ns. boost follows each wordline enable
* by 1 ns. The second pair starts at 300 ns and writes the complement.
.param edge=100p
.param w0=1n w1=15n w2=41n w3=51n w4=71n
.param r0=101n r1=115n r2=152n r3=202n r4=172n r5=272n
.param pair=300n
vpre pre_n 0 pwl(0 0 {w0} 0 {w0+edge} {vdd} {w4} {vdd} {w4+edge} 0 {r0} 0 {r0+edge} {vdd} {r5} {vdd} {r5+edge} 0
+ {pair+w0} 0 {pair+w0+edge} {vdd} {pair+w4} {vdd} {pair+w4+edge} 0 {pair+r0} 0 {pair+r0+edge} {vdd} {pair+r5} {vdd} {pair+r5+edge} 0)
vwr wr 0 pwl(0 0 {w1} 0 {w1+edge} {vdd} {w3} {vdd} {w3+edge} 0 {pair+w1} 0 {pair+w1+edge} {vdd} {pair+w3} {vdd} {pair+w3+edge} 0)
ven3 en3 0 pwl(0 0 {w2} 0 {w2+edge} {vdd} {w3} {vdd} {w3+edge} 0 {r2} 0 {r2+edge} {vdd} {r3} {vdd} {r3+edge} 0
+ {pair+w2} 0 {pair+w2+edge} {vdd} {pair+w3} {vdd} {pair+w3+edge} 0 {pair+r2} 0 {pair+r2+edge} {vdd} {pair+r3} {vdd} {pair+r3+edge} 0)
vboost boost 0 pwl(0 0 {w2+1n} 0 {w2+1n+edge} {vdd} {w3} {vdd} {w3+edge} 0 {r2+1n} 0 {r2+1n+edge} {vdd} {r3} {vdd} {r3+edge} 0
+ {pair+w2+1n} 0 {pair+w2+1n+edge} {vdd} {pair+w3} {vdd} {pair+w3+edge} 0 {pair+r2+1n} 0 {pair+r2+1n+edge} {vdd} {pair+r3} {vdd} {pair+r3+edge} 0)
vrd rd 0 pwl(0 0 {r1} 0 {r1+edge} {vdd} {r5} {vdd} {r5+edge} 0 {pair+r1} 0 {pair+r1+edge} {vdd} {pair+r5} {vdd} {pair+r5+edge} 0)
vsae sae 0 pwl(0 0 {r4} 0 {r4+edge} {vdd} {r5} {vdd} {r5+edge} 0 {pair+r4} 0 {pair+r4+edge} {vdd} {pair+r5} {vdd} {pair+r5+edge} 0)

* bit 0 high and bit 1 low, then the complement
vdin0 din0 0 pwl(0 {vdd} {pair-edge} {vdd} {pair} 0)
vdin1 din1 0 pwl(0 0 {pair-edge} 0 {pair} {vdd})

* the word starts as the complement of the first write, so that both writes flip it, the other
* cells hold a checkerboard, and dout starts low
.ic v(xdut.xc3_1.dn)=0 v(xdut.xc3_1.dnb)={vdd} v(xdut.xc3_5.dn)={vdd} v(xdut.xc3_5.dnb)=0
.ic v(dout0)=0 v(dout1)=0
* checkerboard, written by python -m nousel.benches.tile
.ic v(xdut.xc0_0.dnb)={vdd} v(xdut.xc0_0.dn)=0
.ic v(xdut.xc0_1.dn)={vdd} v(xdut.xc0_1.dnb)=0
.ic v(xdut.xc0_2.dnb)={vdd} v(xdut.xc0_2.dn)=0
.ic v(xdut.xc0_3.dn)={vdd} v(xdut.xc0_3.dnb)=0
.ic v(xdut.xc0_4.dnb)={vdd} v(xdut.xc0_4.dn)=0
.ic v(xdut.xc0_5.dn)={vdd} v(xdut.xc0_5.dnb)=0
.ic v(xdut.xc0_6.dnb)={vdd} v(xdut.xc0_6.dn)=0
.ic v(xdut.xc0_7.dn)={vdd} v(xdut.xc0_7.dnb)=0
.ic v(xdut.xc1_0.dn)={vdd} v(xdut.xc1_0.dnb)=0
.ic v(xdut.xc1_1.dnb)={vdd} v(xdut.xc1_1.dn)=0
.ic v(xdut.xc1_2.dn)={vdd} v(xdut.xc1_2.dnb)=0
.ic v(xdut.xc1_3.dnb)={vdd} v(xdut.xc1_3.dn)=0
.ic v(xdut.xc1_4.dn)={vdd} v(xdut.xc1_4.dnb)=0
.ic v(xdut.xc1_5.dnb)={vdd} v(xdut.xc1_5.dn)=0
.ic v(xdut.xc1_6.dn)={vdd} v(xdut.xc1_6.dnb)=0
.ic v(xdut.xc1_7.dnb)={vdd} v(xdut.xc1_7.dn)=0
.ic v(xdut.xc2_0.dnb)={vdd} v(xdut.xc2_0.dn)=0
.ic v(xdut.xc2_1.dn)={vdd} v(xdut.xc2_1.dnb)=0
.ic v(xdut.xc2_2.dnb)={vdd} v(xdut.xc2_2.dn)=0
.ic v(xdut.xc2_3.dn)={vdd} v(xdut.xc2_3.dnb)=0
.ic v(xdut.xc2_4.dnb)={vdd} v(xdut.xc2_4.dn)=0
.ic v(xdut.xc2_5.dn)={vdd} v(xdut.xc2_5.dnb)=0
.ic v(xdut.xc2_6.dnb)={vdd} v(xdut.xc2_6.dn)=0
.ic v(xdut.xc2_7.dn)={vdd} v(xdut.xc2_7.dnb)=0
.ic v(xdut.xc3_0.dn)={vdd} v(xdut.xc3_0.dnb)=0
.ic v(xdut.xc3_2.dn)={vdd} v(xdut.xc3_2.dnb)=0
.ic v(xdut.xc3_3.dnb)={vdd} v(xdut.xc3_3.dn)=0
.ic v(xdut.xc3_4.dn)={vdd} v(xdut.xc3_4.dnb)=0
.ic v(xdut.xc3_6.dn)={vdd} v(xdut.xc3_6.dnb)=0
.ic v(xdut.xc3_7.dnb)={vdd} v(xdut.xc3_7.dn)=0
.ic v(xdut.xc4_0.dnb)={vdd} v(xdut.xc4_0.dn)=0
.ic v(xdut.xc4_1.dn)={vdd} v(xdut.xc4_1.dnb)=0
.ic v(xdut.xc4_2.dnb)={vdd} v(xdut.xc4_2.dn)=0
.ic v(xdut.xc4_3.dn)={vdd} v(xdut.xc4_3.dnb)=0
.ic v(xdut.xc4_4.dnb)={vdd} v(xdut.xc4_4.dn)=0
.ic v(xdut.xc4_5.dn)={vdd} v(xdut.xc4_5.dnb)=0
.ic v(xdut.xc4_6.dnb)={vdd} v(xdut.xc4_6.dn)=0
.ic v(xdut.xc4_7.dn)={vdd} v(xdut.xc4_7.dnb)=0
.ic v(xdut.xc5_0.dn)={vdd} v(xdut.xc5_0.dnb)=0
.ic v(xdut.xc5_1.dnb)={vdd} v(xdut.xc5_1.dn)=0
.ic v(xdut.xc5_2.dn)={vdd} v(xdut.xc5_2.dnb)=0
.ic v(xdut.xc5_3.dnb)={vdd} v(xdut.xc5_3.dn)=0
.ic v(xdut.xc5_4.dn)={vdd} v(xdut.xc5_4.dnb)=0
.ic v(xdut.xc5_5.dnb)={vdd} v(xdut.xc5_5.dn)=0
.ic v(xdut.xc5_6.dn)={vdd} v(xdut.xc5_6.dnb)=0
.ic v(xdut.xc5_7.dnb)={vdd} v(xdut.xc5_7.dn)=0
.ic v(xdut.xc6_0.dnb)={vdd} v(xdut.xc6_0.dn)=0
.ic v(xdut.xc6_1.dn)={vdd} v(xdut.xc6_1.dnb)=0
.ic v(xdut.xc6_2.dnb)={vdd} v(xdut.xc6_2.dn)=0
.ic v(xdut.xc6_3.dn)={vdd} v(xdut.xc6_3.dnb)=0
.ic v(xdut.xc6_4.dnb)={vdd} v(xdut.xc6_4.dn)=0
.ic v(xdut.xc6_5.dn)={vdd} v(xdut.xc6_5.dnb)=0
.ic v(xdut.xc6_6.dnb)={vdd} v(xdut.xc6_6.dn)=0
.ic v(xdut.xc6_7.dn)={vdd} v(xdut.xc6_7.dnb)=0
.ic v(xdut.xc7_0.dn)={vdd} v(xdut.xc7_0.dnb)=0
.ic v(xdut.xc7_1.dnb)={vdd} v(xdut.xc7_1.dn)=0
.ic v(xdut.xc7_2.dn)={vdd} v(xdut.xc7_2.dnb)=0
.ic v(xdut.xc7_3.dnb)={vdd} v(xdut.xc7_3.dn)=0
.ic v(xdut.xc7_4.dn)={vdd} v(xdut.xc7_4.dnb)=0
.ic v(xdut.xc7_5.dnb)={vdd} v(xdut.xc7_5.dn)=0
.ic v(xdut.xc7_6.dn)={vdd} v(xdut.xc7_6.dnb)=0
.ic v(xdut.xc7_7.dnb)={vdd} v(xdut.xc7_7.dn)=0
* end of checkerboard

* KLU instead of Sparse: each floating net of the metal fill couples many nets of the extracted
* tile, and Sparse's factorization took 17 times as long for the same 350 time points (the first
* 60 ns at tt, 525 s against 30 s). On the tile without fill both gave the same 12170 time
* points and the same stored and dout waves to 0.1 mV. The largest time step is 0.5 ns, for the
* CI budget on two cores (design review R11): against the 0.2 ns of the .ci/run of d6a50ef, scratch
* runs at every corner gave the same words and every crossing of dout and of the stored nodes
* through VDD/2 within 0.12 ns, from about 1470 time points instead of 3220 (about 70 s of one core
* against 102 s). The 0.1 ns edges of the sources are breakpoints.
.option klu
.tran 0.2n {2*pair} 0 0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata tile_smoke.txt v(pre_n) v(wr) v(rd) v(sae) v(din0) v(din1) v(dout0) v(dout1) v(xdut.xc3_1.dn) v(xdut.xc3_1.dnb) v(xdut.xc3_5.dn) v(xdut.xc3_5.dnb) v(vdd)
.endc

.end
