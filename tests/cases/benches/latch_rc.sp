* requal_dlat_2 stand-in for the rate bench: state S follows the sign of
* D - D_N through 1 ps while CK is above CK_N; Q and Q_N are a 2 mA switch on
* S into 150 ohm and 100 fF, so they swing IR tanh(T / 4RC) for a square
* wave of period T.
.subckt requal_dlat_2 D D_N CK CK_N Q Q_N VBN VCC VEE
BS VEE S i = 1m * (0.5 + 0.5 * tanh((v(CK) - v(CK_N)) / 0.005)) * ((0.5 + 0.5 * tanh((v(D) - v(D_N)) / 0.005)) - v(S, VEE))
CS S VEE 1f
B1 Q_N VEE i = 1m * (1 + tanh((v(S, VEE) - 0.5) / 0.02))
B2 Q VEE i = 1m * (1 - tanh((v(S, VEE) - 0.5) / 0.02))
R1 VCC Q_N 150
R2 VCC Q 150
C1 Q_N VEE 100f
C2 Q VEE 100f
.ends
