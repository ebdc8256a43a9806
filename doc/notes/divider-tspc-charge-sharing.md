# Divider: TSPC count flop lost its state at low input frequency

At ff, 125 °C and 1.71 V, a single-divider transient (N = 15, input at 250 MHz from a kit driver) gave no output edge at all. The count flop's inverted output rose again about 1.5 ns into each clock-high phase, so that the first cell divided by one. The same deck at 400 MHz divided by 15, and the divider bench (`CORNER=ff TEMP=125 VDD=1.71 bash bench/divider/run.sh`), which runs at 750 MHz and above, did not show it.

The cause was the order of the devices in the first stage of the three TSPC flops. The clocked PMOS sat next to vdd, and the data PMOS next to node x. While the clock is high the clocked PMOS is off, but the node between the two stays charged to vdd. When the flop's own output fell after the edge, its data PMOS turned on and shared that charge with x, which had been pulled low. x rose to about half the supply and slowly discharged the second stage through its NMOS. A high-Vt clocked PMOS made no difference, which ruled out leakage.

The clocked PMOS now sits next to x in every TSPC first stage, as in the usual TSPC flop, so x is isolated while the clock is high. The same 250 MHz transient then divided by 15.
