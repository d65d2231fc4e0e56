* six one-fin NMOS with their own threshold shifts against one six-fin NMOS with the mean shift
.include @models@
.temp 25
.option klu

* SUPPLIES
vd d 0 0.7
vd6 d6 0 0.7
vg g 0 @vgs@

* ONE-FIN DEVICES
vsh1 g g1 DC @vsh_1@
vsh2 g g2 DC @vsh_2@
vsh3 g g3 DC @vsh_3@
vsh4 g g4 DC @vsh_4@
vsh5 g g5 DC @vsh_5@
vsh6 g g6 DC @vsh_6@
N1 d g1 0 0 nmos_lvt L=20n nfin=1
N2 d g2 0 0 nmos_lvt L=20n nfin=1
N3 d g3 0 0 nmos_lvt L=20n nfin=1
N4 d g4 0 0 nmos_lvt L=20n nfin=1
N5 d g5 0 0 nmos_lvt L=20n nfin=1
N6 d g6 0 0 nmos_lvt L=20n nfin=1

* SIX-FIN DEVICE
vsh_six g g_six DC @vsh_six@
N7 d6 g_six 0 0 nmos_lvt L=20n nfin=6

.control
op
* drain currents, out of each supply's + terminal into the devices
let id_fins = -i(vd)
let id_six = -i(vd6)
print id_fins id_six
quit
.endc
.end
