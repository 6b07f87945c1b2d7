v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {cusprx_frontend.sym} 0 0 0 0 {name=x0}
C {iopin.sym} -140 0 0 0 {name=l0 lab=ant}
C {iopin.sym} -140 20 0 0 {name=l1 lab=rf1}
C {opin.sym} 140 0 0 1 {name=l2 lab=outp}
C {opin.sym} 140 20 0 1 {name=l3 lab=outn}
C {iopin.sym} -140 40 0 0 {name=l4 lab=vcc}
C {iopin.sym} -140 60 0 0 {name=l5 lab=vdd}
C {iopin.sym} -140 80 0 0 {name=l6 lab=vss}
C {ipin.sym} -140 100 0 0 {name=l7 lab=v1}
C {ipin.sym} -140 120 0 0 {name=l8 lab=v2}
C {cusprx_sensor.sym} 0 400 0 0 {name=x1}
C {iopin.sym} -140 400 0 0 {name=l9 lab=sensor_vdd}
C {iopin.sym} -140 420 0 0 {name=l10 lab=sensor_vss}
C {opin.sym} 140 400 0 1 {name=l11 lab=sensor_vptat}
