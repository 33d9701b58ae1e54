* tcam_cell: NOR-type ternary CAM cell
* Stored 0: QA=1 QB=0, stored 1: QA=0 QB=1, don't care: QA=QB=0
.subckt tcam_cell wl bla blab blb blbb sl slb ml vdd vss

* storage cell A
xpda  qa  qab vss vss sg13_lv_nmos w=0.30u l=0.13u   ; pull-down, 1.5x the access device
xpdab qab qa  vss vss sg13_lv_nmos w=0.30u l=0.13u
xpua  qa  qab vdd vdd sg13_lv_pmos w=0.15u l=0.20u   ; L=0.2u cuts PMOS leakage 4x at ff/85C, also eases the write
xpuab qab qa  vdd vdd sg13_lv_pmos w=0.15u l=0.20u
xaxa  bla  wl qa  vss sg13_lv_nmos w=0.20u l=0.13u   ; access, about 4x the 0.15/0.2 pull-up in the kit tables
xaxab blab wl qab vss sg13_lv_nmos w=0.20u l=0.13u

* storage cell B
xpdb  qb  qbb vss vss sg13_lv_nmos w=0.30u l=0.13u
xpdbb qbb qb  vss vss sg13_lv_nmos w=0.30u l=0.13u
xpub  qb  qbb vdd vdd sg13_lv_pmos w=0.15u l=0.20u
xpubb qbb qb  vdd vdd sg13_lv_pmos w=0.15u l=0.20u
xaxb  blb  wl qb  vss sg13_lv_nmos w=0.20u l=0.13u
xaxbb blbb wl qbb vss sg13_lv_nmos w=0.20u l=0.13u

* compare stacks
* The data device sits at the ML, so a search-line edge couples into the inner node and not the ML.
* Two 0.22u devices in series hold a one-bit miss near 40 mV at typical and keep the ML near 1 fF per cell.
* Junctions as drawn: the two stacks share one ML contact and each inner node is an uncontacted gap,
* where the kit's defaults give each device a contacted diffusion and put about 5 fF more on the ML.
* pre_layout=0 drops the kit's own wiring estimate, because the schematic rows carry the drawn wire.
xcda ml  qa  nca vss sg13_lv_nmos w=0.22u l=0.13u ad=0.0637p pd=0.77u as=0.02035p ps=0.405u pre_layout=0
xcsa nca sl  vss vss sg13_lv_nmos w=0.22u l=0.13u ad=0.02035p pd=0.405u as=0.1065p ps=1.35u pre_layout=0
xcdb ml  qb  ncb vss sg13_lv_nmos w=0.22u l=0.13u ad=0.0637p pd=0.77u as=0.02035p ps=0.405u pre_layout=0
xcsb ncb slb vss vss sg13_lv_nmos w=0.22u l=0.13u ad=0.02035p pd=0.405u as=0.1065p ps=1.35u pre_layout=0
.ends tcam_cell
