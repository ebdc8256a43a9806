# Bias output current followed the DCO diode voltage

The uncascoded output mirror of zintap_bias (nfet_01v8 30/2, then 60/4) gave 20.2 uA into a 4/1 pfet_01v8 diode (iref_dco near 0.43 V) but 20.8 uA into a 4/1 pfet_01v8_lvt diode (near 1.0 V) at tt, 27 °C. Because the diode voltage also rises by about 0.2 V from 125 °C to -40 °C, the output resistance showed up as part of the temperature coefficient, and at ss the current fell by 3.2 % at -40 °C. Seen in DC temperature sweeps of the block (`.dc temp -40 125 1`) at tt and ss with both loads.

The output is now a wide-swing cascode (xno1/xno2 60/4 under xnc1/xnc2 15/1, cascode gate from xncb 0.5/2 fed by one PTAT unit). Both loads now give the same current within 0.3 % at tt and ss, and the output stays in saturation down to about 0.25 V, the lowest node voltage of the pfet_01v8 load at ss, -40 °C. The resistor lengths were retrimmed afterwards.
