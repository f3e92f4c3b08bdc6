.subckt divider vdd vss clk_p clk_n i_p i_n q_p q_n ib_lev ib_tail en

* TAIL MIRROR
xmtd ib_tail ib_tail vss vss sg13_lv_nmos w=12u l=0.5u ng=1 $ one tail finger at 100 uA
xctd ib_tail vss cap_cmim w=30u l=30u $ 1.35 pF holds the tail gates against the tails' Cgd

* CLOCK AMPLIFIER
* The latches' clock devices have no tail (see below), so each answers its own gate alone, and the
* LO balun's outputs differ by 1.3 to 1.7 times at 2 f_LO. Clocked straight from them the divider
* read 2.3 to 4.7 degrees of quadrature error. This tailed pair passes only the difference. Its
* gates sit at the LO balun's outputs, 0.9 V or more up, and on the crest at +6 dBm it goes into
* triode, where it limits.
xka1 ka_n clk_p ka_tail vss sg13_lv_nmos w=72u l=0.13u ng=12 $ gm/ID 12 at 0.9 mA, gain 4 with the loads at low frequency
xka2 ka_p clk_n ka_tail vss sg13_lv_nmos w=72u l=0.13u ng=12 $ matches xka1
xkat ka_tail ib_tail ka_foot vss sg13_lv_nmos w=216u l=0.5u ng=18 $ 1.8 mA, 12 um fingers for a low VDSAT
xrka1 vdd ka_p vss rppd w=4u l=5.7u $ 390 ohm, 0.35 V a side when switched; with 100 fF a pole near 4 GHz
xrka2 vdd ka_n vss rppd w=4u l=5.7u $ matches xrka1

* CLOCK GATES
* At ss_cold a latch's data gates sit at 0.87 V and its shared source 0.25 V up. A tailed clock
* pair would need its own VDSAT there and a tail's under it, about 0.13 V each, and leave the
* clock some 80 mV. The clock devices therefore stand on vss, and their gate level, copied from a
* diode, sets the latch current. At rest they keep 80 mV over VDSAT at ss_cold, and on the crest
* they go into triode.
* The diode has a clock device's length and 5/32 of its width, so each clock device carries 6.4
* times ib_lev with the clock still (0.56 to 0.74 mA over the corners), and more on the crest.
xmlevel clock_level clock_level vss vss sg13_lv_nmos w=5u l=0.13u ng=2 $ 100 uA
xclevel clock_level vss cap_cmim w=20u l=20u $ 0.6 pF, holds the level against the gate feeds
xrlevel ib_lev clock_level vss rppd w=0.5u l=1u $ isolates the bank's line from the level's MIM
* The feeds are low so that the gates' DC level, which the clock moves through the devices'
* nonlinear Cgs, settles within a few ns. With 10 kohm feeds the quadrature error still moved by
* 0.36 degrees between 18 and 26 ns after the clock started (ss_cold, +6 dBm).
xccp ka_p clock_p cap_cmim w=14u l=14u $ 0.3 pF, about five times a clock line's gates
xccn ka_n clock_n cap_cmim w=14u l=14u $ matches xccp
xrcp clock_level clock_p vss rppd w=0.5u l=5u $ 2.6 kohm gate feed, 24 times the coupling's reactance at 2 f_LO
xrcn clock_level clock_n vss rppd w=0.5u l=5u $ matches xrcp

* MASTER LATCH (I), tracking while clock_p is high; I = not Q
* The slave changes on the other half of the clock, so Q trails I by a quarter of the f_LO period.
xmc1 m_track clock_p vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xmc2 m_hold clock_n vss vss sg13_lv_nmos w=32u l=0.13u ng=8 $ matches xmc1
xmt1 mi_p sq_p m_track vss sg13_lv_nmos w=32u l=0.13u ng=8 $ gm R near 3 at the crossing, from the gm/ID tables
xmt2 mi_n sq_n m_track vss sg13_lv_nmos w=32u l=0.13u ng=8 $ matches xmt1
xmh1 mi_n mi_p m_hold vss sg13_lv_nmos w=32u l=0.13u ng=8 $ the same, so the held state regenerates
xmh2 mi_p mi_n m_hold vss sg13_lv_nmos w=32u l=0.13u ng=8 $ matches xmh1
xrm1 vdd mi_p vss rppd w=4u l=5u $ 345 ohm, about 0.4 V a side when the latch holds
xrm2 vdd mi_n vss rppd w=4u l=5u $ matches xrm1

* SLAVE LATCH (Q), tracking while clock_n is high; Q = I
xsc1 s_track clock_n vss vss sg13_lv_nmos w=32u l=0.13u ng=8 $ as the master
xsc2 s_hold clock_p vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xst1 sq_n mi_p s_track vss sg13_lv_nmos w=32u l=0.13u ng=8
xst2 sq_p mi_n s_track vss sg13_lv_nmos w=32u l=0.13u ng=8
xsh1 sq_n sq_p s_hold vss sg13_lv_nmos w=32u l=0.13u ng=8
xsh2 sq_p sq_n s_hold vss sg13_lv_nmos w=32u l=0.13u ng=8
xrs1 vdd sq_p vss rppd w=4u l=5u
xrs2 vdd sq_n vss rppd w=4u l=5u

* OUTPUT BUFFERS
* Each drives one quad's two gate lines behind their coupling MIMs, about 130 fF a line with the
* wire. I = 2 pi f C dV for 0.15 V a side at 2.45 GHz gives 0.3 mA of peak line current; the
* 1.4 mA tail switched fully into the loads sets the swing, and their pole sits near 4 GHz.
* Their tails hang from the latches' outputs by the pair's VGS. At ss_cold and +6 dBm, where the
* latch outputs swing lowest, 48 um pairs and 8 um tail fingers took the tail 6 mV into triode
* on the swing. The wider pair and tail fingers keep 49 mV there (schematic LO balun).
xbi1 i_n mi_p buf_i_tail vss sg13_lv_nmos w=64u l=0.13u ng=8 $ wide for a low VGS
xbi2 i_p mi_n buf_i_tail vss sg13_lv_nmos w=64u l=0.13u ng=8 $ matches xbi1
xbit buf_i_tail ib_tail buf_i_foot vss sg13_lv_nmos w=168u l=0.5u ng=14 $ 1.4 mA
xrbi1 vdd i_p vss rppd w=5u l=5.6u $ 315 ohm
xrbi2 vdd i_n vss rppd w=5u l=5.6u $ matches xrbi1
xbq1 q_n sq_p buf_q_tail vss sg13_lv_nmos w=64u l=0.13u ng=8 $ as the I buffer
xbq2 q_p sq_n buf_q_tail vss sg13_lv_nmos w=64u l=0.13u ng=8
xbqt buf_q_tail ib_tail buf_q_foot vss sg13_lv_nmos w=168u l=0.5u ng=14
xrbq1 vdd q_p vss rppd w=5u l=5.6u
xrbq2 vdd q_n vss rppd w=5u l=5.6u

* FOOTERS
* With en low the tails' gates sit at vss, but the l = 0.5 um tails still leak with their pairs'
* gates at vdd, 2 to 3 uA each at ff_hot. A switch under each tail stacks the leakage away, and the
* divider draws 0.6 uA at ff_hot with en low.
xfoot_ka ka_foot en vss vss sg13_lv_nmos w=120u l=0.13u ng=12 $ 8 to 11 mV at 1.8 mA at ss
xfoot_bi buf_i_foot en vss vss sg13_lv_nmos w=80u l=0.13u ng=8 $ about 10 mV at 1.4 mA at ss
xfoot_bq buf_q_foot en vss vss sg13_lv_nmos w=80u l=0.13u ng=8

.ends divider
