* Start of the delay line for the interpolator bench

.subckt line_piece in e0 e1 e2 e3 e4 vdd vss

* Start the line
* The elements and loads are those of the delay line and the tap select, so include
* line.spice and tapsel.spice with this file.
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

* Tap four elements
Xelement12 e0 n23 e1 n20 n21 n18 n19 vdd vss line_element
Xelement13 e1 n25 e2 e0 n23 n20 n21 vdd vss line_element
Xelement14 e2 n27 e3 e1 n25 e0 n23 vdd vss line_element
Xelement15 e3 n29 e4 e2 n27 e1 n25 vdd vss line_element

* End the line
Xelement16 e4 n31 n32 e3 n29 e2 n27 vdd vss line_element
Xelement17 n32 n33 n34 e4 n31 e3 n29 vdd vss line_element
Xelement18 n34 n35 n36 n32 n33 e4 n31 vdd vss line_element

* Load untapped outputs like taps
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
Xload32 n32 vdd vss tap_load
Xload34 n34 vdd vss tap_load
Xload36 n36 vdd vss tap_load

.ends line_piece
