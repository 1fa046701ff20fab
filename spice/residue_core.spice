* shortcycle-adc residue stage: OTA, CMFB and capacitor network, the block that is drawn

.subckt residue_core gp gn outp outn xp xn sbp sbn hp hn bp bn vcm vbn vbnc vbp vbpc
+ p1 p1b p2 p2b t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss
xota gp gn outp outn cmfb vbn vbnc vbpc vdd vss ota_fc
xcmfb outp outn vcm vbp cmfb p1 p1b p2 p2b vdd vss cmfb_sc
xcap xp xn sbp sbn outp outn hp hn bp bn vcm t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capnet
.ends residue_core
