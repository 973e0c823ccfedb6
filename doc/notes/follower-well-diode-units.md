# Isolated p-well diode units

The follower's p-well to deep n-well junction is modelled with `sky130_fd_pr__model__parasitic__diode_pw2dn`. In the combined model library this diode takes `area` in um2 and `perim` in um, even though its model sets `area = 1e12`. An instance with area and perimeter given in m2 and m simulates without a warning and adds about 1e-20 F, so the well capacitance silently vanishes.

`D1` in `follower.sch` therefore carries `area=160` and `perim=54` for a p-well of about 17.7 x 9 um around the 18 fingers and their tap ring. At typical this adds about 60 fF from OUT to VDD. You can confirm the units with a 100 um2 instance, which gives about 39 fF at 1 V of reverse bias.
