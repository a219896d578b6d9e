* Delay line

* Line element
* Each inverter takes its pre-skew from the matching node of the two elements before,
* three and five inverters back.
.subckt line_element in mid out last_in last_mid before_in before_mid vdd vss
Xfirst in last_in before_in mid vdd vss psinv
Xsecond mid last_mid before_mid out vdd vss psinv

* Load the element wires
* Every node runs five inverter pitches (2 um each) to its farthest pre-skew input.
Cwire_mid mid vss 1.2f $ 12 um of met1 at 0.1 fF/um
Cwire_out out vss 1.2f $ 12 um of met1 at 0.1 fF/um
.ends line_element

.subckt line in
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16
+ e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32
+ vdd vss

* Start the line
* Near the input the pre-skew inputs have no node three or five inverters back. They
* take the earliest node of the same polarity instead (in or n1), and the lead-in
* lets the wavefront settle before e0.
Xelement1 in n1 n2 in n1 in n1 vdd vss line_element
Xelement2 n2 n3 n4 in n1 in n1 vdd vss line_element
Xelement3 n4 n5 n6 n2 n3 in n1 vdd vss line_element
Xelement4 n6 n7 n8 n4 n5 n2 n3 vdd vss line_element
Xelement5 n8 n9 n10 n6 n7 n4 n5 vdd vss line_element
Xelement6 n10 n11 n12 n8 n9 n6 n7 vdd vss line_element
Xelement7 n12 n13 n14 n10 n11 n8 n9 vdd vss line_element
Xelement8 n14 n15 n16 n12 n13 n10 n11 vdd vss line_element
Xelement9 n16 n17 n18 n14 n15 n12 n13 vdd vss line_element
Xelement10 n18 n19 n20 n16 n17 n14 n15 vdd vss line_element
Xelement11 n20 n21 e0 n18 n19 n16 n17 vdd vss line_element

* Tap every element
Xelement12 e0 n23 e1 n20 n21 n18 n19 vdd vss line_element
Xelement13 e1 n25 e2 e0 n23 n20 n21 vdd vss line_element
Xelement14 e2 n27 e3 e1 n25 e0 n23 vdd vss line_element
Xelement15 e3 n29 e4 e2 n27 e1 n25 vdd vss line_element
Xelement16 e4 n31 e5 e3 n29 e2 n27 vdd vss line_element
Xelement17 e5 n33 e6 e4 n31 e3 n29 vdd vss line_element
Xelement18 e6 n35 e7 e5 n33 e4 n31 vdd vss line_element
Xelement19 e7 n37 e8 e6 n35 e5 n33 vdd vss line_element
Xelement20 e8 n39 e9 e7 n37 e6 n35 vdd vss line_element
Xelement21 e9 n41 e10 e8 n39 e7 n37 vdd vss line_element
Xelement22 e10 n43 e11 e9 n41 e8 n39 vdd vss line_element
Xelement23 e11 n45 e12 e10 n43 e9 n41 vdd vss line_element
Xelement24 e12 n47 e13 e11 n45 e10 n43 vdd vss line_element
Xelement25 e13 n49 e14 e12 n47 e11 n45 vdd vss line_element
Xelement26 e14 n51 e15 e13 n49 e12 n47 vdd vss line_element
Xelement27 e15 n53 e16 e14 n51 e13 n49 vdd vss line_element
Xelement28 e16 n55 e17 e15 n53 e14 n51 vdd vss line_element
Xelement29 e17 n57 e18 e16 n55 e15 n53 vdd vss line_element
Xelement30 e18 n59 e19 e17 n57 e16 n55 vdd vss line_element
Xelement31 e19 n61 e20 e18 n59 e17 n57 vdd vss line_element
Xelement32 e20 n63 e21 e19 n61 e18 n59 vdd vss line_element
Xelement33 e21 n65 e22 e20 n63 e19 n61 vdd vss line_element
Xelement34 e22 n67 e23 e21 n65 e20 n63 vdd vss line_element
Xelement35 e23 n69 e24 e22 n67 e21 n65 vdd vss line_element
Xelement36 e24 n71 e25 e23 n69 e22 n67 vdd vss line_element
Xelement37 e25 n73 e26 e24 n71 e23 n69 vdd vss line_element
Xelement38 e26 n75 e27 e25 n73 e24 n71 vdd vss line_element
Xelement39 e27 n77 e28 e26 n75 e25 n73 vdd vss line_element
Xelement40 e28 n79 e29 e27 n77 e26 n75 vdd vss line_element
Xelement41 e29 n81 e30 e28 n79 e27 n77 vdd vss line_element
Xelement42 e30 n83 e31 e29 n81 e28 n79 vdd vss line_element
Xelement43 e31 n85 e32 e30 n83 e29 n81 vdd vss line_element

* End the line
* The lead-out gives e32 the same pre-skew and gate loads as every other tap.
Xelement44 e32 n87 n88 e31 n85 e30 n83 vdd vss line_element
Xelement45 n88 n89 n90 e32 n87 e31 n85 vdd vss line_element
Xelement46 n90 n91 n92 n88 n89 e32 n87 vdd vss line_element

* Load untapped outputs like taps
* tap_load is a cell of the tap select, so include tapsel.spice with this file.
Xload2 n2 vdd vss tap_load
Xload4 n4 vdd vss tap_load
Xload6 n6 vdd vss tap_load
Xload8 n8 vdd vss tap_load
Xload10 n10 vdd vss tap_load
Xload12 n12 vdd vss tap_load
Xload14 n14 vdd vss tap_load
Xload16 n16 vdd vss tap_load
Xload18 n18 vdd vss tap_load
Xload20 n20 vdd vss tap_load
Xload88 n88 vdd vss tap_load
Xload90 n90 vdd vss tap_load
Xload92 n92 vdd vss tap_load

.ends line
