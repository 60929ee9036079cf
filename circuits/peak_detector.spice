* two-phase peak detector

.subckt peak_detector vdd vss in out track read reset ib

* bias reference
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA reference, L=1 unit
xmb1 bias_p ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
xmb2 bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ pfet unit, L=2 for output resistance

* cascode gate bias
xmb3 cascode_p ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
xmb4 cascode_p cascode_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, leaves 0.25 V on the fold sources
xmb5 cascode_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ pfet unit
xmb6 cascode_n cascode_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ narrow and long, fold_n near 0.2 V

* complementary input pairs, hold on the non-inverting side
* The pairs are short because the charge that their channels and wells exchange with hold, as
* minus falls after the peak and returns in read, scales with the square of L. At L = 1 um it
* moved hold by 5 to 7 mV and back.
* The nfet pair works alone above about 0.8 V, so its tail sets the tracking speed at the top
* of the range. Three units left a 5 mV lag at 1.4 V with ss devices and low passives.
xmtn1 tail_n ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, 40 uA
xmtn2 tail_n ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtn3 tail_n ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtn4 tail_n ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1 fold_p1 hold tail_n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ lvt, short for little gate charge on hold
xmn2 fold_p2 minus tail_n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmtp1 tail_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ two units, 20 uA
xmtp2 tail_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmp1 fold_n1 hold tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ lvt, own well, short as the nfet pair
xmp2 fold_n2 minus tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* folded cascode
* Each fold source carries more than the whole nfet tail, so that the fold never starves as
* the pair switches after the peak. With 40 uA against a 40 uA tail, fold_p1 fell and stepped
* hold 27 mV low in track, and read stepped it back.
xmsp1a fold_p1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ five units, 50 uA against the 40 uA nfet tail
xmsp1b fold_p1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmsp1c fold_p1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmsp1d fold_p1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmsp1e fold_p1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmsp2a fold_p2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmsp2b fold_p2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmsp2c fold_p2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmsp2d fold_p2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmsp2e fold_p2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmcp1 mirror cascode_p fold_p1 vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide, output swing to about 1.4 V, shared drains
xmcp2 amp cascode_p fold_p2 vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmcn1 mirror cascode_n fold_n1 vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ long for output resistance, shared drains for the diode pole
xmcn2 amp cascode_n fold_n2 vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmsn1 fold_n1 mirror vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ wide for a low drop at 40 uA, eight fingers
xmsn2 fold_n2 mirror vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* rectifier, on only in track
* K = 1/6 balances the lag on a full-scale edge at slow_cold against creep. At a few tens of nA
* the diode pole falls to the loop crossing, so the buffer and the lead below keep it out of the loop.
xmrs amp track_on cg_in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series switch, minimum width
xmrsp amp track_off cg_in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, passes the diode's 20 uA at the rail
xmroff diode track_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up only, minimum
xmd1 diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six units against one, K = 1/6, short for a small gate load
xmd2 diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd3 diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd4 diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd5 diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd6 diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk hold diode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit as the diode

* common-gate buffer between the OTA and the diode
* The OTA's output node is as large as the diode node, so a common-gate nfet with a standing
* current keeps it off the diode pole. Source and sink copy one replica, because their difference
* reaches the OTA as an offset in track only.
xmcg diode cg_bias cg_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA at the full-scale edge within the OTA's swing
xmbk cg_in ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ standing sink, about 4 uA at typical, large for matching
xmrn cg_ref ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of the sink
xmrp cg_ref cg_ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of the source
xmbs diode cg_ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ standing source into the diode node
xmgb cg_bias bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1.3 uA for the gate bias
xmg1 cg_bias cg_bias cg_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two diodes, gate near 1.4 V
xmg2 cg_mid cg_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the upper diode

* lead from an inverted copy of the diode current
* The copy node rises with the rectifier current, so Cz returns to hold the current that the diode
* node's capacitance takes from the mirror, and its zero follows the diode pole in weak inversion.
* After a peak the copy falls back while the OTA turns the rectifier off and takes its charge from
* hold, so Cz covers only what the common-gate buffer leaves on the diode node.
xmcp copy diode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, many times the diode current for a fast copy node
xmcn copy copy vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wide, weak inversion up to a few uA
xmc0 copy bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ floor near 0.15 uA, holds copy when the rectifier is off

* hold capacitor and reset step
* The kick plate falls just after the reset switch opens and steps hold about 23 mV below
* the input, more than any offset, so track always begins by charging and stores the offset.
xch1 hold vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF unit
xch2 hold vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF unit
xckick hold kick sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 28 fF, about 23 mV step
xcz hold copy sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 $ about 18 fF, sets the lead zero near the diode pole

* input, feedback and output switches
xmreset in reset_on hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, 10 ns with 2 pF
* The input switch opens only for read, so no gate edge reaches the input while track starts.
xmin in read_off minus vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives gate load only
xminp in read_on minus vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The feedback switch is lvt as well. With standard devices its resistance at mid-rail against
* the pairs' gates put a pole under the read loop's crossing once the output switch was lvt.
xmfb amp read_on minus vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gate load only
xmfbp amp read_off minus vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, lvt pfet minimum length
* The output switch is lvt on both sides, because at slow_cold both standard devices sit near
* threshold with out near 0.95 V, and 2 pF then settled 9 to 50 mV short by the end of valid.
xmout amp read_on out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 pF load settles within the read window
xmoutp amp read_off out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet, lvt pfet minimum length

* track drivers, minimum inverters
xdt1n track_off track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt1p track_off track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdt2n track_on track_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt2p track_on track_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* read drivers, minimum inverters
xdr1n read_off read vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr1p read_off read vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdr2n read_on read_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr2p read_on read_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset drivers, minimum inverters
xds1n reset_off reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds1p reset_off reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2n reset_on reset_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds2p reset_on reset_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delay the kick behind the reset switch
xdk1n kick_off reset_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, slows the step
xdk1p kick_off reset_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdk2n kick kick_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, slows the step
xdk2p kick kick_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26


.ends peak_detector
