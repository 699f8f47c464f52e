* Sante envelope-tracking supply modulator
.subckt sante VRAIL VBAT VCCD GND ENV VOUT VSENSE LX IREF EN BUCK_EN TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_CMP

* enable into the rail domain
xlsen VCCD VRAIL GND EN enr enr_b lvlshift

* linear stage on the 5 V rail
xbg VRAIL GND enr vref bandgap
xbias VRAIL GND IREF enr vref ib_lin ib_hys ib_trim rail_ok bias
xlin VRAIL VCCD GND ENV VSENSE VOUT ib_lin enr TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 isense itrim GND linamp
xhys VRAIL GND isense VOUT ib_hys enr comp hyscomp
xtrc VRAIL VCCD GND itrim ib_trim TEST TRIM_CMP trimcomp

* buck on the battery
xdrv VBAT VCCD GND EN BUCK_EN rail_ok comp LX gp gn gd gdb well gc VOUT hsense gatedrv
xsw VBAT GND LX VOUT gp gn gd gdb well gc hsense pswitch

* wire estimates
cw_vout VOUT GND 2p $ wire estimate, output bus from the output stage and switches to the pad
cw_lx LX GND 1p $ wire estimate, switch node to the pad
cw_isense isense GND 0.2p $ wire estimate, sense line across the macro
cw_comp comp GND 0.1p $ wire estimate, comparator to the driver
.ends sante
