* ideal CML latch: state S follows the sign of D - D_N through 1 ps while
* CK is above CK_N and holds otherwise; Q and Q_N are a 2 mA switch on S into
* 150 ohm and 10 fF; 3 fF on each input
.subckt requal_dlat_2 D D_N CK CK_N Q Q_N VBN VCC VEE
BS VEE S i = 1m * (0.5 + 0.5 * tanh((v(CK) - v(CK_N)) / 0.005)) * ((0.5 + 0.5 * tanh((v(D) - v(D_N)) / 0.005)) - v(S, VEE))
CS S VEE 1f
B1 Q_N VEE i = 1m * (1 + tanh((v(S, VEE) - 0.5) / 0.02))
B2 Q VEE i = 1m * (1 - tanh((v(S, VEE) - 0.5) / 0.02))
R1 VCC Q_N 150
R2 VCC Q 150
C1 Q VEE 10f
C2 Q_N VEE 10f
CD D VEE 3f
CDN D_N VEE 3f
CC CK VEE 3f
CCN CK_N VEE 3f
.ends
