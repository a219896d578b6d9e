* Start of the delay line for the interpolator bench

.subckt line_piece in e0 e1 e2 e3 e4 vdd vss

* Settle the wavefront
* The pre-skew inputs that have no node three or five inverters back take the earliest
* node of the same polarity, as in the whole line.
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

* Tap four elements
Xelement1 e0 lead10 lead9 lead_mid11 lead_mid10 mid1 e1 vdd vss line_element
Xelement2 e1 e0 lead10 mid1 lead_mid11 mid2 e2 vdd vss line_element
Xelement3 e2 e1 e0 mid2 mid1 mid3 e3 vdd vss line_element
Xelement4 e3 e2 e1 mid3 mid2 mid4 e4 vdd vss line_element

* End the line
* The lead-out gives e4 the same pre-skew and gate loads as the taps before it.
Xtail1 e4 e3 e2 mid4 mid3 tail_mid1 tail1 vdd vss line_element
Xtail2 tail1 e4 e3 tail_mid1 mid4 tail_mid2 tail2 vdd vss line_element
Xtail3 tail2 tail1 e4 tail_mid2 tail_mid1 tail_mid3 tail3 vdd vss line_element

* Load untapped outputs like taps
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

.ends line_piece
