* Replica bridge on a replica half-cell
.subckt test_replica vg0 ocm vbn vbp vcm vdd vss

* replica bridge
XMB vg0 vg0 ocm vss sg13_lv_nmos w=20u l=0.5u ng=4        ; bridge unit, diode-connected

* half-cell from the ctrl cell units
XMI ocm vcm tail vss sg13_lv_nmos w=20u l=0.5u ng=4       ; pair unit
XMT tail vbn vss vss sg13_lv_nmos w=5.25u l=7u            ; one tail finger, 7.5 uA
XMD ocm ocm vdd vdd sg13_lv_pmos w=10u l=2u ng=2          ; diode unit
XMS ocm vbp vdd vdd sg13_lv_pmos w=6.3u l=9u              ; source unit

* The string current enters through XMB and leaves through the matched sink
* in the bias block, which leaves XMD with the cells' diode current.
Cwo ocm vss 3f  ; wire load estimate
.ends test_replica
