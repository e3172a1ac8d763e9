* QVCO transformers and source chokes

* One transformer per core. The drain winding L_D (3.82 nH differential) drives the gate
* winding L_G (2.76 nH) of the other core with k1 = 0.9, stacked windings for a strong gate drive.
* The switched winding L_SW (9.96 nH) couples with k2 = 0.46 to L_D and k3 = 0.45 to L_G, so
* shorting it moves k_GD = k1 - k2 k3 from 0.9 to 0.69 and lowers L_D by about 20 %. k2 is
* held at 0.46 because the shorted winding's loss reflects into L_D as k2^2/Q_SW: the drain
* winding keeps a Q of 7.2 at 3.75 GHz with the winding shorted (9.6 at 3.125 GHz open).
* Note that the open winding resonates with the winding switch's 110 fF near 5 GHz, above
* both bands, and so adds about 10 % to L_D in the 3.125 GHz band, which gives the rest of
* the 1.2 band ratio. The two halves of a centre-tapped winding couple with kh = 0.4, and
* the common-mode coupling between L_D and L_G is kcm = 0.2.
.subckt qvco_xfmr dp dn dct gp gn gct swa swb vss ld=3.82n lg=2.759n lsw=9.962n k1=0.9 k2=0.46 k3=0.45 kh=0.4 kcm=0.2 q=11
.param w0={2*3.14159265*3.5e9}
.param ldh={ld/(2*(1+kh))} lgh={lg/(2*(1+kh))}
.param rdh={w0*ldh*(1+kh)/q} rgh={w0*lgh*(1+kh)/q} rsw={w0*lsw/q}
.param ksame={(k1*(1+kh)+kcm*(1-kh))/2} kcross={(k1*(1+kh)-kcm*(1-kh))/2}
.param kds={k2*sqrt((1+kh)/2)} kgs={k3*sqrt((1+kh)/2)}

* drain winding, centre tapped
LD1 dp d1 {ldh}
RD1 d1 dct {rdh} $ Q = 11 at 3.5 GHz
LD2 dct d2 {ldh}
RD2 d2 dn {rdh} $ Q = 11 at 3.5 GHz

* gate winding, centre tapped
LG1 gp g1 {lgh}
RG1 g1 gct {rgh} $ Q = 11 at 3.5 GHz
LG2 gct g2 {lgh}
RG2 g2 gn {rgh} $ Q = 11 at 3.5 GHz

* switched winding
LSW swa sw1 {lsw}
RSW sw1 swb {rsw} $ Q = 11 at 3.5 GHz

* couplings between halves
KDD LD1 LD2 {kh}
KGG LG1 LG2 {kh}
KDG11 LD1 LG1 {ksame}
KDG22 LD2 LG2 {ksame}
KDG12 LD1 LG2 {kcross}
KDG21 LD2 LG1 {kcross}
KDS1 LD1 LSW {kds}
KDS2 LD2 LSW {kds}
KGS1 LG1 LSW {kgs}
KGS2 LG2 LSW {kgs}

* oxide and substrate at each end
CXdp dp xdp 30f $ winding to substrate
RXdp xdp vss 100 $ substrate loss
CXdn dn xdn 30f $ winding to substrate
RXdn xdn vss 100 $ substrate loss
CXgp gp xgp 30f $ winding to substrate
RXgp xgp vss 100 $ substrate loss
CXgn gn xgn 30f $ winding to substrate
RXgn xgn vss 100 $ substrate loss
CXsa swa xsa 15f $ narrower switched winding
RXsa xsa vss 100 $ substrate loss
CXsb swb xsb 15f $ narrower switched winding
RXsb xsb vss 100 $ substrate loss
.ends qvco_xfmr

* Source choke, centre tapped, 5.6 nH a side. With the 2 pF source capacitors of the core
* it resonates near 1.5 GHz, so the source side stays capacitive in both bands.
.subckt qvco_choke sp sn sct vss lc=5.6n q=11
.param rc={2*3.14159265*3.5e9*lc/q}
LC1 sp c1 {lc}
RC1 c1 sct {rc} $ Q = 11 at 3.5 GHz
LC2 sn c2 {lc}
RC2 c2 sct {rc} $ Q = 11 at 3.5 GHz
CXp sp xp 10f $ choke to substrate
RXp xp vss 100 $ substrate loss
CXn sn xn 10f $ choke to substrate
RXn xn vss 100 $ substrate loss
.ends qvco_choke

.subckt coils d_i_p d_i_n ct_i d_q_p d_q_n ct_q g_i_p g_i_n gt_i g_q_p g_q_n gt_q
+ sw_i_a sw_i_b sw_q_a sw_q_b s_i_p s_i_n st_i s_q_p s_q_n st_q vss

* I drain drives the Q gates
XTI d_i_p d_i_n ct_i g_q_p g_q_n gt_q sw_i_a sw_i_b vss qvco_xfmr

* Q drain drives the I gates through the one crossing of the ring
XTQ d_q_p d_q_n ct_q g_i_n g_i_p gt_i sw_q_a sw_q_b vss qvco_xfmr

* source chokes
XCI s_i_p s_i_n st_i vss qvco_choke
XCQ s_q_p s_q_n st_q vss qvco_choke
.ends coils
