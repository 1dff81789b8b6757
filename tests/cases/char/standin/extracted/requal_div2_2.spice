* ideal CML divider: two latches of ideal 2 mA pairs into 150 ohm loads.
* E follows CK above CK_N through 1 ps. Latch 1 steers I and I_N by
* Q_N - Q while E is above 0.75 and by I - I_N otherwise; latch 2 steers Q
* and Q_N by I - I_N while E is below 0.25 and by Q - Q_N otherwise, so the
* two are never open together. 30 fF inside on I, 20 fF on Q, 10 fF on I_N
* and Q_N; 5 fF and 1 Mohm on each clock input
.subckt requal_div2_2 CK CK_N I I_N Q Q_N VBN VCC VEE
BE VEE E i = 1m * ((0.5 + 0.5 * tanh((v(CK) - v(CK_N)) / 0.005)) - v(E, VEE))
CE E VEE 1f
BA VEE A i = 1m * ((0.5 + 0.5 * tanh((v(E, VEE) - 0.75) / 0.02)) - v(A, VEE))
BB VEE B i = 1m * ((0.5 + 0.5 * tanh((0.25 - v(E, VEE)) / 0.02)) - v(B, VEE))
CA A VEE 1a
CB B VEE 1a
B1 I_N VEE i = 1m * (1 + tanh((v(A, VEE) * (v(Q_N) - v(Q)) + (1 - v(A, VEE)) * (v(I) - v(I_N))) / 0.02))
B2 I VEE i = 1m * (1 - tanh((v(A, VEE) * (v(Q_N) - v(Q)) + (1 - v(A, VEE)) * (v(I) - v(I_N))) / 0.02))
B3 Q_N VEE i = 1m * (1 + tanh((v(B, VEE) * (v(I) - v(I_N)) + (1 - v(B, VEE)) * (v(Q) - v(Q_N))) / 0.02))
B4 Q VEE i = 1m * (1 - tanh((v(B, VEE) * (v(I) - v(I_N)) + (1 - v(B, VEE)) * (v(Q) - v(Q_N))) / 0.02))
R1 VCC I_N 150
R2 VCC I 150
R3 VCC Q_N 150
R4 VCC Q 150
CI I VEE 30f
CIN I_N VEE 10f
CQ Q VEE 20f
CQN Q_N VEE 10f
CC CK VEE 5f
CCN CK_N VEE 5f
RC CK VEE 1meg
RCN CK_N VEE 1meg
.ends
