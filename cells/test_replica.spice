* Replica bridge on a replica half-cell, four units of each
.subckt test_replica vg0 ocm vbn vbp vcm vdd vss

* replica bridge, four diode-connected bridge units
* Four units average the threshold mismatch of the one device that sets
* every step, and they are drawn among the cells' bridges.
XMB1 vg0 vg0 ocm vss sg13_lv_nmos w=20u l=0.5u ng=4       ; bridge unit
XMB2 vg0 vg0 ocm vss sg13_lv_nmos w=20u l=0.5u ng=4       ; bridge unit
XMB3 vg0 vg0 ocm vss sg13_lv_nmos w=20u l=0.5u ng=4       ; bridge unit
XMB4 vg0 vg0 ocm vss sg13_lv_nmos w=20u l=0.5u ng=4       ; bridge unit

* half-cell, four units of the ctrl cell's half
* Four halves carry the four units' string current with a quarter of the
* V_ocm error that a source-to-sink mismatch leaves on one half.
XMI1 ocm vcm tail vss sg13_lv_nmos w=20u l=0.5u ng=4      ; pair unit
XMI2 ocm vcm tail vss sg13_lv_nmos w=20u l=0.5u ng=4      ; pair unit
XMI3 ocm vcm tail vss sg13_lv_nmos w=20u l=0.5u ng=4      ; pair unit
XMI4 ocm vcm tail vss sg13_lv_nmos w=20u l=0.5u ng=4      ; pair unit
XMT1 tail vbn vss vss sg13_lv_nmos w=5.25u l=7u           ; one tail finger, 7.5 uA
XMT2 tail vbn vss vss sg13_lv_nmos w=5.25u l=7u           ; one tail finger
XMT3 tail vbn vss vss sg13_lv_nmos w=5.25u l=7u           ; one tail finger
XMT4 tail vbn vss vss sg13_lv_nmos w=5.25u l=7u           ; one tail finger
XMD1 ocm ocm vdd vdd sg13_lv_pmos w=10u l=2u ng=2         ; diode unit
XMD2 ocm ocm vdd vdd sg13_lv_pmos w=10u l=2u ng=2         ; diode unit
XMD3 ocm ocm vdd vdd sg13_lv_pmos w=10u l=2u ng=2         ; diode unit
XMD4 ocm ocm vdd vdd sg13_lv_pmos w=10u l=2u ng=2         ; diode unit
XMS1 ocm vbp vdd vdd sg13_lv_pmos w=6.3u l=9u             ; source unit
XMS2 ocm vbp vdd vdd sg13_lv_pmos w=6.3u l=9u             ; source unit
XMS3 ocm vbp vdd vdd sg13_lv_pmos w=6.3u l=9u             ; source unit
XMS4 ocm vbp vdd vdd sg13_lv_pmos w=6.3u l=9u             ; source unit

* The string current enters through the bridge units and leaves through the
* matched sink in the bias block, which leaves the diodes with the cells'
* diode current.
.ends test_replica
