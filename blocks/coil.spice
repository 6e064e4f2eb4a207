* Differential spiral pi model, ideal R L C elements (the kit has no inductor)
.subckt coil tank_p tank_n vss

* series branch
lcoil tank_p mid {1.07n*coil_l_scale} ; band 0 clears 4.92 GHz at vtmon's high accept threshold at fast, 1.26 V and 125 C
rcoil mid tank_n {6.2832*4.8g*1.07n*coil_l_scale/coil_q} ; sets Q = coil_q at 4.8 GHz

* oxide and substrate, tank_p end
cox_p tank_p sub_p 30f ; estimated oxide capacitance of half the spiral
rsub_p sub_p vss 400 ; estimated substrate spreading resistance
csub_p sub_p vss 15f

* oxide and substrate, tank_n end
cox_n tank_n sub_n 30f
rsub_n sub_n vss 400
csub_n sub_n vss 15f
.ends coil
