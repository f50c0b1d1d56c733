# Stage: residual delay over its 0.4 ns target, by choice

The stage bench prints residual_ns = t_d - R_comp C at 2 uA: the loop delay that R_comp
leaves uncompensated, the trip overshoot's delay included. The budget asks for at most
0.4 ns. With R_comp at 70 um it reads 1.3 ns at tt, 2.2 ns at slow and 1.0 ns at fast
(extracted core, stage bench).

R_comp is sized for the least INL instead. The overshoot's delay falls as 1/sqrt(I), so
a resistor that cancels all of the delay at full scale overcompensates every lower
current. On the extracted core a longer R_comp lowers the residual but raises the INL:
65, 70 and 78 um gave quick INL figures of 0.23, 0.09 and 0.49 % at tt (9 periods a
current), and 78 um still left about 0.7 ns at tt. The residual target is not met and
is not pursued further; the INL it budgets is met with margin (README).
