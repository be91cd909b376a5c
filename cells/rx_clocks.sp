* Receiver clock path
.subckt rx_clocks cki ckib ckq ckqb
+ dsel_i dsel_q dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7
+ esel_i esel_q ew0 ew1 ew2 ew3 ew4 ew5 ew6 ew7
+ nb_pi clk_d clk_db clk_e clk_eb clk500 clk250 clk250b clk125 ld vdd vss

* bench clock buffers, each driving both interpolators
xbi cki ki vdd vss clkbuf
xbib ckib kib vdd vss clkbuf
xbq ckq kq vdd vss clkbuf
xbqb ckqb kqb vdd vss clkbuf

* data and edge interpolators
xpd ki kib kq kqb dsel_i dsel_q dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 nb_pi pdp pdn vdd vss pi
xpe ki kib kq kqb esel_i esel_q ew0 ew1 ew2 ew3 ew4 ew5 ew6 ew7 nb_pi pep pen vdd vss pi

* rail-to-rail clocks
xcd pdp pdn clk_d clk_db vdd vss c2mos
xce pep pen clk_e clk_eb vdd vss c2mos

* word clocks from clk_d
xdiv clk_d clk500 clk250 clk250b clk125 ld vdd vss clkdiv

* wire loads, shared with the clock-path decks
xwires ki kib kq kqb nb_pi pdp pdn pep pen clk_d clk_db vss clock_wires
xedgewires clk_e clk_eb vss edge_clock_wires
xwordwires ld vss word_clock_wires
.ends rx_clocks
