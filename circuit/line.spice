* Delay line

.subckt line_element in in_back1 in_back2 mid_back1 mid_back2 mid out vdd vss

* Invert twice
Xfirst in in_back1 in_back2 mid vdd vss psinv
Xsecond mid mid_back1 mid_back2 out vdd vss psinv

* Load the element nodes
* Each node runs five inverter pitches of 2 um to its farthest pre-skew input.
Cwire_mid mid vss 1.2f $ 12 um of met1 at 0.1 fF/um
Cwire_out out vss 1.2f $ 12 um of met1 at 0.1 fF/um

.ends line_element

.subckt line in
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16
+ e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27 e28 e29 e30 e31 e32
+ vdd vss

* Settle the wavefront
* The first elements have no node three or five inverters back. Those pre-skew inputs
* take the earliest node of the same polarity instead (in or lead_mid1), and the error
* dies out over the eleven lead-in elements before e0.
Xlead1 in in in lead_mid1 lead_mid1 lead_mid1 lead1 vdd vss line_element
Xlead2 lead1 in in lead_mid1 lead_mid1 lead_mid2 lead2 vdd vss line_element
Xlead3 lead2 lead1 in lead_mid2 lead_mid1 lead_mid3 lead3 vdd vss line_element
Xlead4 lead3 lead2 lead1 lead_mid3 lead_mid2 lead_mid4 lead4 vdd vss line_element
Xlead5 lead4 lead3 lead2 lead_mid4 lead_mid3 lead_mid5 lead5 vdd vss line_element
Xlead6 lead5 lead4 lead3 lead_mid5 lead_mid4 lead_mid6 lead6 vdd vss line_element
Xlead7 lead6 lead5 lead4 lead_mid6 lead_mid5 lead_mid7 lead7 vdd vss line_element
Xlead8 lead7 lead6 lead5 lead_mid7 lead_mid6 lead_mid8 lead8 vdd vss line_element
Xlead9 lead8 lead7 lead6 lead_mid8 lead_mid7 lead_mid9 lead9 vdd vss line_element
Xlead10 lead9 lead8 lead7 lead_mid9 lead_mid8 lead_mid10 lead10 vdd vss line_element
Xlead11 lead10 lead9 lead8 lead_mid10 lead_mid9 lead_mid11 e0 vdd vss line_element

* Tap every line_element
Xelement1 e0 lead10 lead9 lead_mid11 lead_mid10 mid1 e1 vdd vss line_element
Xelement2 e1 e0 lead10 mid1 lead_mid11 mid2 e2 vdd vss line_element
Xelement3 e2 e1 e0 mid2 mid1 mid3 e3 vdd vss line_element
Xelement4 e3 e2 e1 mid3 mid2 mid4 e4 vdd vss line_element
Xelement5 e4 e3 e2 mid4 mid3 mid5 e5 vdd vss line_element
Xelement6 e5 e4 e3 mid5 mid4 mid6 e6 vdd vss line_element
Xelement7 e6 e5 e4 mid6 mid5 mid7 e7 vdd vss line_element
Xelement8 e7 e6 e5 mid7 mid6 mid8 e8 vdd vss line_element
Xelement9 e8 e7 e6 mid8 mid7 mid9 e9 vdd vss line_element
Xelement10 e9 e8 e7 mid9 mid8 mid10 e10 vdd vss line_element
Xelement11 e10 e9 e8 mid10 mid9 mid11 e11 vdd vss line_element
Xelement12 e11 e10 e9 mid11 mid10 mid12 e12 vdd vss line_element
Xelement13 e12 e11 e10 mid12 mid11 mid13 e13 vdd vss line_element
Xelement14 e13 e12 e11 mid13 mid12 mid14 e14 vdd vss line_element
Xelement15 e14 e13 e12 mid14 mid13 mid15 e15 vdd vss line_element
Xelement16 e15 e14 e13 mid15 mid14 mid16 e16 vdd vss line_element
Xelement17 e16 e15 e14 mid16 mid15 mid17 e17 vdd vss line_element
Xelement18 e17 e16 e15 mid17 mid16 mid18 e18 vdd vss line_element
Xelement19 e18 e17 e16 mid18 mid17 mid19 e19 vdd vss line_element
Xelement20 e19 e18 e17 mid19 mid18 mid20 e20 vdd vss line_element
Xelement21 e20 e19 e18 mid20 mid19 mid21 e21 vdd vss line_element
Xelement22 e21 e20 e19 mid21 mid20 mid22 e22 vdd vss line_element
Xelement23 e22 e21 e20 mid22 mid21 mid23 e23 vdd vss line_element
Xelement24 e23 e22 e21 mid23 mid22 mid24 e24 vdd vss line_element
Xelement25 e24 e23 e22 mid24 mid23 mid25 e25 vdd vss line_element
Xelement26 e25 e24 e23 mid25 mid24 mid26 e26 vdd vss line_element
Xelement27 e26 e25 e24 mid26 mid25 mid27 e27 vdd vss line_element
Xelement28 e27 e26 e25 mid27 mid26 mid28 e28 vdd vss line_element
Xelement29 e28 e27 e26 mid28 mid27 mid29 e29 vdd vss line_element
Xelement30 e29 e28 e27 mid29 mid28 mid30 e30 vdd vss line_element
Xelement31 e30 e29 e28 mid30 mid29 mid31 e31 vdd vss line_element
Xelement32 e31 e30 e29 mid31 mid30 mid32 e32 vdd vss line_element

* End the line
* The lead-out gives e32 the same pre-skew and gate loads as every other tap.
Xtail1 e32 e31 e30 mid32 mid31 tail_mid1 tail1 vdd vss line_element
Xtail2 tail1 e32 e31 tail_mid1 mid32 tail_mid2 tail2 vdd vss line_element
Xtail3 tail2 tail1 e32 tail_mid2 tail_mid1 tail_mid3 tail3 vdd vss line_element

* Load untapped outputs like taps
* Each dummy is the tap select's own tap cell with both gates held off, so every
* element output carries the same load.
Xdummy_lead1 lead1 vss vss vdd vss vss vdd vdd vss tap_cell
Xdummy_lead2 lead2 vss vss vdd vss vss vdd vdd vss tap_cell
Xdummy_lead3 lead3 vss vss vdd vss vss vdd vdd vss tap_cell
Xdummy_lead4 lead4 vss vss vdd vss vss vdd vdd vss tap_cell
Xdummy_lead5 lead5 vss vss vdd vss vss vdd vdd vss tap_cell
Xdummy_lead6 lead6 vss vss vdd vss vss vdd vdd vss tap_cell
Xdummy_lead7 lead7 vss vss vdd vss vss vdd vdd vss tap_cell
Xdummy_lead8 lead8 vss vss vdd vss vss vdd vdd vss tap_cell
Xdummy_lead9 lead9 vss vss vdd vss vss vdd vdd vss tap_cell
Xdummy_lead10 lead10 vss vss vdd vss vss vdd vdd vss tap_cell
Xdummy_tail1 tail1 vss vss vdd vss vss vdd vdd vss tap_cell
Xdummy_tail2 tail2 vss vss vdd vss vss vdd vdd vss tap_cell
Xdummy_tail3 tail3 vss vss vdd vss vss vdd vdd vss tap_cell

.ends line
