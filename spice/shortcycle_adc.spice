* shortcycle-adc macro: residue stage, switches, latches, bias, phases and the logic

* residue_core is not included here: the benches take the extracted stage with the cells
.include phase_gen.spice
.include switch_drive.spice

.subckt adc_analog vinp vinn vrefp vcm vrefn ibias phi1 phi2 rst_n trim4 trim3 trim2 trim1 trim0
+ hold amp qh qhb ql qlb outp outn vcmi p1e p1eb p1 p1b p2 p2b strobe vdd vss

* phases and bias
xphase phi1 phi2 p1e p1eb p1 p1b p2e p2eb p2 p2b strobe vdd vss phase_gen
xbias ibias vbn vbnc vbp vbpc vcmi vdd vss bias_mirror

* CMFB precharge while rst_n is low
xpre pre rst_n vdd vss sg13g2_inv_1
xpreb preb pre vdd vss sg13g2_inv_1

* residue stage
xcore gp gn outp outn outp outn xp xn sbp sbn hp hn bp bn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b pre preb
+ t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss residue_core

* static trim drivers
xtr0 tb0 trim0 vdd vss sg13g2_inv_1
xtr1 tb1 trim1 vdd vss sg13g2_inv_1
xtr2 tb2 trim2 vdd vss sg13g2_inv_1
xtr3 tb3 trim3 vdd vss sg13g2_inv_1
xtr4 tb4 trim4 vdd vss sg13g2_inv_1
xtt0 t0 tb0 vdd vss sg13g2_inv_1
xtt1 t1 tb1 vdd vss sg13g2_inv_1
xtt2 t2 tb2 vdd vss sg13g2_inv_1
xtt3 t3 tb3 vdd vss sg13g2_inv_1
xtt4 t4 tb4 vdd vss sg13g2_inv_1

* switches, one pair of sides each
* L = 0.4 um throughout: at ss_cold a 0.13 um NMOS is near cut-off at vcm, and the longer channel has the lower threshold
xsinp vinp bp c_in c_inb vdd vss tgate wn=8u wp=8u l=0.4u
xsinn vinn bn c_in c_inb vdd vss tgate wn=8u wp=8u l=0.4u
xshvp hp vcmi c_hvcm c_hvcmb vdd vss tgate wn=8u wp=8u l=0.4u
xshvn hn vcmi c_hvcm c_hvcmb vdd vss tgate wn=8u wp=8u l=0.4u
* Ch's two switches lie in series with the hold loop's feedback, into the OTA's input capacitance:
* at 4u and 8u their pole left 53.6 degrees at ss_cold, at 8u and 16u 63 (loop bench, extracted stage).
* 12u to the OTA input gave 66, but moved the converter's end codes 3 LSB inwards at tt (design notes)
xshgp hp gp c_hg c_hgb vdd vss tgate wn=8u wp=8u l=0.4u
xshgn hn gn c_hg c_hgb vdd vss tgate wn=8u wp=8u l=0.4u
xsbop bp outp c_bout c_boutb vdd vss tgate wn=16u wp=16u l=0.4u
xsbon bn outn c_bout c_boutb vdd vss tgate wn=16u wp=16u l=0.4u
* the reset loop's only switch, in unity feedback: 2.5u left 50.1 degrees at ss_cold, 12u 61.7
xsrsp gp outp c_in c_inb vdd vss tgate wn=12u wp=12u l=0.4u
xsrsn gn outn c_in c_inb vdd vss tgate wn=12u wp=12u l=0.4u
xsxvp xp vcmi c_xvcm c_xvcmb vdd vss tgate wn=4u wp=4u l=0.4u
xsxvn xn vcmi c_xvcm c_xvcmb vdd vss tgate wn=4u wp=4u l=0.4u
xsxgp xp gp c_xg c_xgb vdd vss tgate wn=4u wp=4u l=0.4u
xsxgn xn gn c_xg c_xgb vdd vss tgate wn=4u wp=4u l=0.4u
xssop sbp outp c_sout c_soutb vdd vss tgate wn=4u wp=4u l=0.4u
xsson sbn outn c_sout c_soutb vdd vss tgate wn=4u wp=4u l=0.4u
xsrpp sbp vrefp c_refp c_refpb vdd vss tgate wn=4u wp=8u l=0.4u
xsrpn sbn vrefn c_refp c_refpb vdd vss tgate wn=4u wp=8u l=0.4u
xsrnp sbp vrefn c_refn c_refnb vdd vss tgate wn=4u wp=8u l=0.4u
xsrnn sbn vrefp c_refn c_refnb vdd vss tgate wn=4u wp=8u l=0.4u
xsrmp sbp vcm c_refm c_refmb vdd vss tgate wn=4u wp=4u l=0.4u
xsrmn sbn vcm c_refm c_refmb vdd vss tgate wn=4u wp=4u l=0.4u

* switch controls
xdrive p1e p1 p2e p2 hold amp qh qhb ql qlb
+ c_in c_inb c_hvcm c_hvcmb c_hg c_hgb c_bout c_boutb c_xvcm c_xvcmb c_xg c_xgb c_sout c_soutb
+ c_refp c_refpb c_refn c_refnb c_refm c_refmb vdd vss switch_drive

* estimated wire load
cw_vcmi vcmi vss 50f
.ends adc_analog

.subckt shortcycle_adc vinp vinn vrefp vcm vrefn ibias phi1 phi2 rst_n trim4 trim3 trim2 trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy vdd vss
xanalog vinp vinn vrefp vcm vrefn ibias phi1 phi2 rst_n trim4 trim3 trim2 trim1 trim0
+ hold amp qh qhb ql qlb outp outn vcmi p1e p1eb p1 p1b p2 p2b strobe vdd vss adc_analog

* latches H (+Vref/4) and L (-Vref/4)
xlath outp outn vcm vcmi vrefn vrefp shift_h p1e p1eb p1 p1b p2 p2b strobe qh qhb vdd vss latch_sa
xlatl outp outn vcm vcmi vrefp vrefn vdd p1e p1eb p1 p1b p2 p2b strobe ql qlb vdd vss latch_sa

* logic in Icarus through d_cosim; the model card shortcycle_logic comes with the testbench
abridge_in [p1 p2 rst_n qh ql] [d_p1 d_p2 d_rst_n d_qh d_ql] to_digital
acosim [d_p1 d_p2 d_rst_n d_qh d_ql] [d_hold d_amp d_shift d_drdy d_dout9 d_dout8 d_dout7 d_dout6 d_dout5
+ d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] shortcycle_logic
abridge_out [d_hold d_amp d_shift d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_drdy]
+ [l_hold l_amp l_shift dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy] to_analog

* Kit buffers between the logic and the switch drivers, whose edges the analog part sees. The code outputs
* and drdy leave the logic straight from its bridge: their output cells belong to the logic's own netlist,
* and as transistors, each with a gate load in the bench, they took a fifth of the CPU of a conversion
* while changing no analog node.
xbhold hold l_hold vdd vss sg13g2_buf_1
xbamp amp l_amp vdd vss sg13g2_buf_1
xbshift shift_h l_shift vdd vss sg13g2_buf_1

.ends shortcycle_adc
