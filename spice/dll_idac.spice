* Segmented current-steering IDAC

.subckt dll_idac_cell vdd vss vbp vbpc in ictl fingers=16 cascode_fingers=4
+ cascode_length=1.5

* Junction areas count a 0.29 um diffusion strip on each side of every
* finger, unshared.

* source, one 1.5/6 finger per LSB, long for matching and output resistance
xsrc x vbp vdd vdd sky130_fd_pr__pfet_01v8 w={1.5*fingers} l=6 nf={fingers}
+ ad={0.435*fingers} as={0.435*fingers} pd={3.58*fingers} ps={3.58*fingers}

* Cascode, one 1.2/1.5 finger per 4 LSB, kept narrow because its drain
* loads ictl. The 2 and 1 LSB cells lengthen their single finger instead,
* to hold the same density and so the same source drain voltage.
xcas c vbpc x vdd sky130_fd_pr__pfet_01v8 w={1.2*cascode_fingers} l={cascode_length}
+ nf={cascode_fingers} ad={0.348*cascode_fingers} as={0.348*cascode_fingers}
+ pd={2.98*cascode_fingers} ps={2.98*cascode_fingers}

* steering pair, minimum size for at most 2 uA
xout ictl gout c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump vss gdump c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drive the pair from skewed inverters. Both gates fall fast and rise
* slowly, so each change turns one switch on before the other turns off
* and the cascode drain is never left floating.

* input inverter, minimum size
xinvn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump gate, 0.5 um pull-up for a slow rise
xdumpn gdump inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdumpp gdump inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output gate, driven straight from the input. Its 2 um pull-up keeps it
* low until the dump gate has fallen through two stages.
xoutn gout in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp gout in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire from the decoder
cin in vss 10f

.ends dll_idac_cell

.subckt dll_idac vdd vss vbp vbpc
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23
+ therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39
+ therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47
+ therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55
+ therm56 therm57 therm58 therm59 therm60 therm61 therm62 bin0
+ bin1 bin2 bin3
+ ictl

* base cell, always on, 100 LSB
xbase vdd vss vbp vbpc vdd ictl dll_idac_cell fingers=100 cascode_fingers=25

* unary cells, 16 LSB each
xunary0 vdd vss vbp vbpc therm0 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary1 vdd vss vbp vbpc therm1 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary2 vdd vss vbp vbpc therm2 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary3 vdd vss vbp vbpc therm3 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary4 vdd vss vbp vbpc therm4 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary5 vdd vss vbp vbpc therm5 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary6 vdd vss vbp vbpc therm6 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary7 vdd vss vbp vbpc therm7 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary8 vdd vss vbp vbpc therm8 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary9 vdd vss vbp vbpc therm9 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary10 vdd vss vbp vbpc therm10 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary11 vdd vss vbp vbpc therm11 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary12 vdd vss vbp vbpc therm12 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary13 vdd vss vbp vbpc therm13 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary14 vdd vss vbp vbpc therm14 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary15 vdd vss vbp vbpc therm15 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary16 vdd vss vbp vbpc therm16 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary17 vdd vss vbp vbpc therm17 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary18 vdd vss vbp vbpc therm18 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary19 vdd vss vbp vbpc therm19 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary20 vdd vss vbp vbpc therm20 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary21 vdd vss vbp vbpc therm21 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary22 vdd vss vbp vbpc therm22 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary23 vdd vss vbp vbpc therm23 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary24 vdd vss vbp vbpc therm24 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary25 vdd vss vbp vbpc therm25 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary26 vdd vss vbp vbpc therm26 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary27 vdd vss vbp vbpc therm27 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary28 vdd vss vbp vbpc therm28 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary29 vdd vss vbp vbpc therm29 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary30 vdd vss vbp vbpc therm30 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary31 vdd vss vbp vbpc therm31 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary32 vdd vss vbp vbpc therm32 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary33 vdd vss vbp vbpc therm33 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary34 vdd vss vbp vbpc therm34 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary35 vdd vss vbp vbpc therm35 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary36 vdd vss vbp vbpc therm36 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary37 vdd vss vbp vbpc therm37 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary38 vdd vss vbp vbpc therm38 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary39 vdd vss vbp vbpc therm39 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary40 vdd vss vbp vbpc therm40 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary41 vdd vss vbp vbpc therm41 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary42 vdd vss vbp vbpc therm42 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary43 vdd vss vbp vbpc therm43 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary44 vdd vss vbp vbpc therm44 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary45 vdd vss vbp vbpc therm45 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary46 vdd vss vbp vbpc therm46 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary47 vdd vss vbp vbpc therm47 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary48 vdd vss vbp vbpc therm48 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary49 vdd vss vbp vbpc therm49 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary50 vdd vss vbp vbpc therm50 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary51 vdd vss vbp vbpc therm51 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary52 vdd vss vbp vbpc therm52 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary53 vdd vss vbp vbpc therm53 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary54 vdd vss vbp vbpc therm54 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary55 vdd vss vbp vbpc therm55 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary56 vdd vss vbp vbpc therm56 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary57 vdd vss vbp vbpc therm57 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary58 vdd vss vbp vbpc therm58 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary59 vdd vss vbp vbpc therm59 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary60 vdd vss vbp vbpc therm60 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary61 vdd vss vbp vbpc therm61 ictl dll_idac_cell fingers=16 cascode_fingers=4
xunary62 vdd vss vbp vbpc therm62 ictl dll_idac_cell fingers=16 cascode_fingers=4

* binary cells, 8, 4, 2 and 1 LSB
xbinary3 vdd vss vbp vbpc bin3 ictl dll_idac_cell fingers=8 cascode_fingers=2
xbinary2 vdd vss vbp vbpc bin2 ictl dll_idac_cell fingers=4 cascode_fingers=1
xbinary1 vdd vss vbp vbpc bin1 ictl dll_idac_cell fingers=2 cascode_fingers=1
+ cascode_length=3
xbinary0 vdd vss vbp vbpc bin0 ictl dll_idac_cell fingers=1 cascode_fingers=1
+ cascode_length=6

* estimated wire loads, about 400 um of metal along the row of cells
cictl ictl vss 50f
cvbp vbp vss 50f
cvbpc vbpc vss 50f

.ends dll_idac
