* Sumskew with a supply for each block

* The line, tap select and top are copied from the circuit files with only their supply
* pins split. Keep them in step with those files.

.subckt budget_line in
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16
+ e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32
+ vdd_lead_in vdd_elements vdd_lead_out vdd_dummy vss

* Lead-in
Xelement1 in n1 n2 in n1 in n1 vdd_lead_in vss line_element
Xelement2 n2 n3 n4 in n1 in n1 vdd_lead_in vss line_element
Xelement3 n4 n5 n6 n2 n3 in n1 vdd_lead_in vss line_element
Xelement4 n6 n7 n8 n4 n5 n2 n3 vdd_lead_in vss line_element
Xelement5 n8 n9 n10 n6 n7 n4 n5 vdd_lead_in vss line_element
Xelement6 n10 n11 n12 n8 n9 n6 n7 vdd_lead_in vss line_element
Xelement7 n12 n13 n14 n10 n11 n8 n9 vdd_lead_in vss line_element
Xelement8 n14 n15 n16 n12 n13 n10 n11 vdd_lead_in vss line_element
Xelement9 n16 n17 n18 n14 n15 n12 n13 vdd_lead_in vss line_element
Xelement10 n18 n19 n20 n16 n17 n14 n15 vdd_lead_in vss line_element
Xelement11 n20 n21 e0 n18 n19 n16 n17 vdd_lead_in vss line_element

* Tapped elements
Xelement12 e0 n23 e1 n20 n21 n18 n19 vdd_elements vss line_element
Xelement13 e1 n25 e2 e0 n23 n20 n21 vdd_elements vss line_element
Xelement14 e2 n27 e3 e1 n25 e0 n23 vdd_elements vss line_element
Xelement15 e3 n29 e4 e2 n27 e1 n25 vdd_elements vss line_element
Xelement16 e4 n31 e5 e3 n29 e2 n27 vdd_elements vss line_element
Xelement17 e5 n33 e6 e4 n31 e3 n29 vdd_elements vss line_element
Xelement18 e6 n35 e7 e5 n33 e4 n31 vdd_elements vss line_element
Xelement19 e7 n37 e8 e6 n35 e5 n33 vdd_elements vss line_element
Xelement20 e8 n39 e9 e7 n37 e6 n35 vdd_elements vss line_element
Xelement21 e9 n41 e10 e8 n39 e7 n37 vdd_elements vss line_element
Xelement22 e10 n43 e11 e9 n41 e8 n39 vdd_elements vss line_element
Xelement23 e11 n45 e12 e10 n43 e9 n41 vdd_elements vss line_element
Xelement24 e12 n47 e13 e11 n45 e10 n43 vdd_elements vss line_element
Xelement25 e13 n49 e14 e12 n47 e11 n45 vdd_elements vss line_element
Xelement26 e14 n51 e15 e13 n49 e12 n47 vdd_elements vss line_element
Xelement27 e15 n53 e16 e14 n51 e13 n49 vdd_elements vss line_element
Xelement28 e16 n55 e17 e15 n53 e14 n51 vdd_elements vss line_element
Xelement29 e17 n57 e18 e16 n55 e15 n53 vdd_elements vss line_element
Xelement30 e18 n59 e19 e17 n57 e16 n55 vdd_elements vss line_element
Xelement31 e19 n61 e20 e18 n59 e17 n57 vdd_elements vss line_element
Xelement32 e20 n63 e21 e19 n61 e18 n59 vdd_elements vss line_element
Xelement33 e21 n65 e22 e20 n63 e19 n61 vdd_elements vss line_element
Xelement34 e22 n67 e23 e21 n65 e20 n63 vdd_elements vss line_element
Xelement35 e23 n69 e24 e22 n67 e21 n65 vdd_elements vss line_element
Xelement36 e24 n71 e25 e23 n69 e22 n67 vdd_elements vss line_element
Xelement37 e25 n73 e26 e24 n71 e23 n69 vdd_elements vss line_element
Xelement38 e26 n75 e27 e25 n73 e24 n71 vdd_elements vss line_element
Xelement39 e27 n77 e28 e26 n75 e25 n73 vdd_elements vss line_element
Xelement40 e28 n79 e29 e27 n77 e26 n75 vdd_elements vss line_element
Xelement41 e29 n81 e30 e28 n79 e27 n77 vdd_elements vss line_element
Xelement42 e30 n83 e31 e29 n81 e28 n79 vdd_elements vss line_element
Xelement43 e31 n85 e32 e30 n83 e29 n81 vdd_elements vss line_element

* Lead-out
Xelement44 e32 n87 n88 e31 n85 e30 n83 vdd_lead_out vss line_element
Xelement45 n88 n89 n90 e32 n87 e31 n85 vdd_lead_out vss line_element
Xelement46 n90 n91 n92 n88 n89 e32 n87 vdd_lead_out vss line_element

* Dummy tap cells
Xload2 n2 vdd_dummy vss tap_load
Xload4 n4 vdd_dummy vss tap_load
Xload6 n6 vdd_dummy vss tap_load
Xload8 n8 vdd_dummy vss tap_load
Xload10 n10 vdd_dummy vss tap_load
Xload12 n12 vdd_dummy vss tap_load
Xload14 n14 vdd_dummy vss tap_load
Xload16 n16 vdd_dummy vss tap_load
Xload18 n18 vdd_dummy vss tap_load
Xload20 n20 vdd_dummy vss tap_load
Xload88 n88 vdd_dummy vss tap_load
Xload90 n90 vdd_dummy vss tap_load
Xload92 n92 vdd_dummy vss tap_load

.ends budget_line

.subckt budget_tapsel
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16
+ e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32
+ wide wide_n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ vdd_taps vdd_dummy vss

* Tap e0 to e16
Xtap0 e0 t0 wide_n wide t0 wide wide_n vdd_taps vss tap
Xtap1 e1 t1 wide_n wide vss vss vdd_taps vdd_taps vss tap
Xtap2 e2 t2 wide_n wide t1 wide wide_n vdd_taps vss tap
Xtap3 e3 t3 wide_n wide vss vss vdd_taps vdd_taps vss tap
Xtap4 e4 t4 wide_n wide t2 wide wide_n vdd_taps vss tap
Xtap5 e5 t5 wide_n wide vss vss vdd_taps vdd_taps vss tap
Xtap6 e6 t6 wide_n wide t3 wide wide_n vdd_taps vss tap
Xtap7 e7 t7 wide_n wide vss vss vdd_taps vdd_taps vss tap
Xtap8 e8 t8 wide_n wide t4 wide wide_n vdd_taps vss tap
Xtap9 e9 t9 wide_n wide vss vss vdd_taps vdd_taps vss tap
Xtap10 e10 t10 wide_n wide t5 wide wide_n vdd_taps vss tap
Xtap11 e11 t11 wide_n wide vss vss vdd_taps vdd_taps vss tap
Xtap12 e12 t12 wide_n wide t6 wide wide_n vdd_taps vss tap
Xtap13 e13 t13 wide_n wide vss vss vdd_taps vdd_taps vss tap
Xtap14 e14 t14 wide_n wide t7 wide wide_n vdd_taps vss tap
Xtap15 e15 t15 wide_n wide vss vss vdd_taps vdd_taps vss tap
Xtap16 e16 t16 wide_n wide t8 wide wide_n vdd_taps vss tap

* Tap e17 to e32
Xtap17 e17 vdd_dummy vss tap_load
Xtap18 e18 vss vss vdd_taps t9 wide wide_n vdd_taps vss tap
Xtap19 e19 vdd_dummy vss tap_load
Xtap20 e20 vss vss vdd_taps t10 wide wide_n vdd_taps vss tap
Xtap21 e21 vdd_dummy vss tap_load
Xtap22 e22 vss vss vdd_taps t11 wide wide_n vdd_taps vss tap
Xtap23 e23 vdd_dummy vss tap_load
Xtap24 e24 vss vss vdd_taps t12 wide wide_n vdd_taps vss tap
Xtap25 e25 vdd_dummy vss tap_load
Xtap26 e26 vss vss vdd_taps t13 wide wide_n vdd_taps vss tap
Xtap27 e27 vdd_dummy vss tap_load
Xtap28 e28 vss vss vdd_taps t14 wide wide_n vdd_taps vss tap
Xtap29 e29 vdd_dummy vss tap_load
Xtap30 e30 vss vss vdd_taps t15 wide wide_n vdd_taps vss tap
Xtap31 e31 vdd_dummy vss tap_load
Xtap32 e32 vss vss vdd_taps t16 wide wide_n vdd_taps vss tap

* Load the tap outputs
Cwire_t0 t0 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t1 t1 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t2 t2 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t3 t3 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t4 t4 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t5 t5 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t6 t6 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t7 t7 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t8 t8 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t9 t9 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t10 t10 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t11 t11 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t12 t12 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t13 t13 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t14 t14 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t15 t15 vss 0.5f $ 5 um of met2 at 0.1 fF/um
Cwire_t16 t16 vss 0.5f $ 5 um of met2 at 0.1 fF/um
.ends budget_tapsel

.subckt budget_analog ref clock sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7 wide wide_n pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7 pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15 pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7 pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15 ibias out vdd_refbuf vdd_lead_in vdd_elements vdd_lead_out vdd_line_dummy vdd_tap_dummy vdd_taps vdd_mux vdd_chain_a vdd_chain_b vdd_core vdd vss

* Reference buffers
Xrefbuf ref line_in clock ref_blank vdd_refbuf vss refbuf

* Coarse path
Xline line_in e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 vdd_lead_in vdd_elements vdd_lead_out vdd_line_dummy vss budget_line
Xtapsel e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32 wide wide_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 vdd_taps vdd_tap_dummy vss budget_tapsel
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7 a b vdd_mux vss mux
Xchain_a a ina vdd_chain_a vss chain
Xchain_b b inb vdd_chain_b vss chain

* Slope controls and interpolator
Xcore ina inb ibias wide wide_n pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7 pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15 pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7 pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15 ref_blank out vdd_core vss budget_core

* Select wires from the decoder
Cwire_sel_a0 sel_a0 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a1 sel_a1 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a2 sel_a2 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a3 sel_a3 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a4 sel_a4 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a5 sel_a5 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a6 sel_a6 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a7 sel_a7 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a8 sel_a8 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n0 sel_a_n0 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n1 sel_a_n1 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n2 sel_a_n2 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n3 sel_a_n3 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n4 sel_a_n4 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n5 sel_a_n5 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n6 sel_a_n6 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n7 sel_a_n7 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_a_n8 sel_a_n8 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b0 sel_b0 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b1 sel_b1 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b2 sel_b2 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b3 sel_b3 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b4 sel_b4 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b5 sel_b5 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b6 sel_b6 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b7 sel_b7 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b_n0 sel_b_n0 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b_n1 sel_b_n1 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b_n2 sel_b_n2 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b_n3 sel_b_n3 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b_n4 sel_b_n4 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b_n5 sel_b_n5 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b_n6 sel_b_n6 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_sel_b_n7 sel_b_n7 vss 6f $ 60 um of met2 to the mux row at 0.1 fF/um
Cwire_pair_a0 pair_a0 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a1 pair_a1 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a2 pair_a2 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a3 pair_a3 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a4 pair_a4 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a5 pair_a5 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a6 pair_a6 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a7 pair_a7 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a8 pair_a8 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a9 pair_a9 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a10 pair_a10 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a11 pair_a11 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a12 pair_a12 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a13 pair_a13 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a14 pair_a14 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a15 pair_a15 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n0 pair_a_n0 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n1 pair_a_n1 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n2 pair_a_n2 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n3 pair_a_n3 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n4 pair_a_n4 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n5 pair_a_n5 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n6 pair_a_n6 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n7 pair_a_n7 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n8 pair_a_n8 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n9 pair_a_n9 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n10 pair_a_n10 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n11 pair_a_n11 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n12 pair_a_n12 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n13 pair_a_n13 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n14 pair_a_n14 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_pair_a_n15 pair_a_n15 vss 4f $ 40 um of met2 to the cell array at 0.1 fF/um
Cwire_wide wide vss 10f $ 100 um of met2 along the tap select row at 0.1 fF/um
Cwire_wide_n wide_n vss 10f $ 100 um of met2 along the tap select row at 0.1 fF/um

* Supply decoupling
Xdecap vdd vss decap

.ends budget_analog

.subckt budget_macro ref code0 code1 code2 code3 code4 code5 code6 code7 range rst_n ibias out vdd_refbuf vdd_lead_in vdd_elements vdd_lead_out vdd_line_dummy vdd_tap_dummy vdd_taps vdd_mux vdd_chain_a vdd_chain_b vdd_core vdd_decoder vdd vss

* Analog path
Xanalog ref clock sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7 wide wide_n pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7 pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15 pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7 pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15 ibias out vdd_refbuf vdd_lead_in vdd_elements vdd_lead_out vdd_line_dummy vdd_tap_dummy vdd_taps vdd_mux vdd_chain_a vdd_chain_b vdd_core vdd vss budget_analog

* Decoder
Xdecoder clock rst_n code0 code1 code2 code3 code4 code5 code6 code7 range sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a_n0 sel_a_n1 sel_a_n2 sel_a_n3 sel_a_n4 sel_a_n5 sel_a_n6 sel_a_n7 sel_a_n8 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b_n0 sel_b_n1 sel_b_n2 sel_b_n3 sel_b_n4 sel_b_n5 sel_b_n6 sel_b_n7 wide wide_n pair_a0 pair_a1 pair_a2 pair_a3 pair_a4 pair_a5 pair_a6 pair_a7 pair_a8 pair_a9 pair_a10 pair_a11 pair_a12 pair_a13 pair_a14 pair_a15 pair_a_n0 pair_a_n1 pair_a_n2 pair_a_n3 pair_a_n4 pair_a_n5 pair_a_n6 pair_a_n7 pair_a_n8 pair_a_n9 pair_a_n10 pair_a_n11 pair_a_n12 pair_a_n13 pair_a_n14 pair_a_n15 vdd_decoder vss decoder

.ends budget_macro
