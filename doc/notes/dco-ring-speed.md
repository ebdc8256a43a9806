# DCO: ring too slow with long PMOS devices

A first ring had both inverter devices at twice the minimum length (nfet 0.3 um, pfet 0.3 um) and
starving devices of nfet_01v8_lvt and pfet_01v8_lvt at 0.35 um. With the starving devices fully on
it ran at only 1.19 GHz at tt, and a lightly starved ring needs well above the 1.07 GHz top of band 15.
The PMOS at 0.3 um sets the limit. With the pfet at 0.15 um and the nfet kept at 0.3 um the same
ring reached 2.2 GHz, so the ring PMOS is at minimum length and the NMOS at twice minimum length.

Seen at tt in a stand-alone five-stage ring deck with the starve gates tied to the rails, using the
tt header that `CORNER=tt bash bench/dco/run.sh` writes.
