# DCO bench: operating point without gmin stepping

Each transient of the bench starts from a DC operating point, and ngspice reaches it by gmin
stepping in about 1.2 s, some 50 s of a corner's run. With `gminsteps=0` ngspice went straight to
source stepping, four times faster at tt at 27 C. At ss, and at tt at -40 C, source stepping
failed and ngspice fell back to a transient operating point that had not finished after ten
minutes. The bench keeps the default gmin stepping.

Seen with `CORNER=ss bash bench/dco/run.sh` and `CORNER=tt bash bench/dco/run.sh`.
