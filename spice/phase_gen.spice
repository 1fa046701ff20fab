* shortcycle-adc internal non-overlapping phases from kit standard cells

.subckt phase_gen phi1 phi2 p1e p1eb p1 p1b p2e p2eb p2 p2b strobe vdd vss

* pin phases
xinv1 phi1b phi1 vdd vss sg13g2_inv_1
xinv2 phi2b phi2 vdd vss sg13g2_inv_1

* cross-coupled gates, fed back from the late phases so that no early phase rises before the other late phase has fallen
xnor1 n1 phi1b p2 vdd vss sg13g2_nor2_1
xnor2 n2 phi2b p1 vdd vss sg13g2_nor2_1

* non-overlap delay: inverters slowed by MIM loads, fewer devices than delay cells for the same time
xd1i0 d10 n1 vdd vss sg13g2_inv_1
xd1c0 d10 vss cap_cmim w=20u l=20u
xd1i1 d11 d10 vdd vss sg13g2_inv_1
xd1c1 d11 vss cap_cmim w=20u l=20u
xd1i2 d12 d11 vdd vss sg13g2_inv_1
xd1c2 d12 vss cap_cmim w=20u l=20u
xd1i3 g1 d12 vdd vss sg13g2_inv_1
xd2i0 d20 n2 vdd vss sg13g2_inv_1
xd2c0 d20 vss cap_cmim w=20u l=20u
xd2i1 d21 d20 vdd vss sg13g2_inv_1
xd2c1 d21 vss cap_cmim w=20u l=20u
xd2i2 d22 d21 vdd vss sg13g2_inv_1
xd2c2 d22 vss cap_cmim w=20u l=20u
xd2i3 g2 d22 vdd vss sg13g2_inv_1

* early phases for top-plate switches
xbuf1e p1e g1 vdd vss sg13g2_buf_4
xinv1e p1eb g1 vdd vss sg13g2_inv_4
xbuf2e p2e g2 vdd vss sg13g2_buf_4
xinv2e p2eb g2 vdd vss sg13g2_inv_4

* late phases, about 1 ns behind, for bottom-plate switches
xl1i0 l10 g1 vdd vss sg13g2_inv_1
xl1c0 l10 vss cap_cmim w=15u l=15u
xl1i1 l1 l10 vdd vss sg13g2_inv_1
xl2i0 l20 g2 vdd vss sg13g2_inv_1
xl2c0 l20 vss cap_cmim w=15u l=15u
xl2i1 l2 l20 vdd vss sg13g2_inv_1
xbuf1 p1 l1 vdd vss sg13g2_buf_4
xinv1l p1b l1 vdd vss sg13g2_inv_4
xbuf2 p2 l2 vdd vss sg13g2_buf_4
xinv2l p2b l2 vdd vss sg13g2_inv_4

* latch strobe, about 1 ns after the late phi1 falls, back low when phi1 rises
xsi0 s0 l1 vdd vss sg13g2_inv_1
xsc0 s0 vss cap_cmim w=15u l=15u
xsi1 s3 s0 vdd vss sg13g2_inv_1
xsn strobeb s3 g1 vdd vss sg13g2_or2_1
xsb strobe strobeb vdd vss sg13g2_inv_4
.ends phase_gen
