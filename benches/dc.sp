dc: supply current of buf_x1, and2_x1, the two translators, buf_x2, the tie and and3_x1 in each input state, and the currents of the FSCL loads

* BIAS FIXTURE
vbias_supply BIAS_VDD 0 {vdd}
iref BIAS_VDD VBN 20u
xbn VBN VBN VSS VSS sg13_hv_nmos w=1.6u l=1.5u
xleg VBP VBN VSS VSS sg13_hv_nmos w=1.6u l=1.5u
xbp VBP VBP BIAS_VDD BIAS_VDD sg13_hv_pmos w=2u l=1u

* SUPPLIES
* The device under test has a supply of its own, so that no other device is counted in its current.
vsupply VDD 0 {vdd}
vdut_supply VDD_DUT 0 {vdd}
vground VSS 0 0

* DEVICE UNDER TEST
xdut A A_N Y Y_N VDD_DUT VSS VBN VBP buf_x1
xload Y Y_N LOAD_Y LOAD_Y_N VDD VSS VBN VBP buf_x1

* LOAD REPLICAS
* The extracted load has no name to probe. Each replica has the load's size and terminals, with its source
* held at one output by an ideal follower, so at DC it carries the current of that output's load.
ereplica_y COPY_Y 0 Y 0 1
vreplica_y COPY_Y SOURCE_Y 0
xreplica_y VSS VSS SOURCE_Y VDD sg13_hv_pmos w=0.5u l=0.6u
ereplica_y_n COPY_Y_N 0 Y_N 0 1
vreplica_y_n COPY_Y_N SOURCE_Y_N 0
xreplica_y_n VSS VSS SOURCE_Y_N VDD sg13_hv_pmos w=0.5u l=0.6u

* STIMULUS
vstate STATE 0 0
bstate_a STATE_A 0 v='1.65 + 0.65*V(STATE)'
bstate_a_n STATE_A_N 0 v='2.30 - 0.65*V(STATE)'
xdriver STATE_A STATE_A_N A A_N VDD VSS VBN VBP buf_x1

* AND2_X1 UNDER TEST
* Cells are added after the buf_x1 groups, each with its own supply, drivers and state sources.
vand2_supply VDD_AND2 0 {vdd}
xand2 AND2_A AND2_A_N AND2_B AND2_B_N AND2_Y AND2_Y_N VDD_AND2 VSS VBN VBP and2_x1
xand2_load AND2_Y AND2_Y_N AND2_LOAD_Y AND2_LOAD_Y_N VDD VSS VBN VBP buf_x1

* AND2_X1 LOAD REPLICAS
eand2_replica_y AND2_COPY_Y 0 AND2_Y 0 1
vand2_replica_y AND2_COPY_Y AND2_SOURCE_Y 0
xand2_replica_y VSS VSS AND2_SOURCE_Y VDD sg13_hv_pmos w=0.5u l=0.6u
eand2_replica_y_n AND2_COPY_Y_N 0 AND2_Y_N 0 1
vand2_replica_y_n AND2_COPY_Y_N AND2_SOURCE_Y_N 0
xand2_replica_y_n VSS VSS AND2_SOURCE_Y_N VDD sg13_hv_pmos w=0.5u l=0.6u

* AND2_X1 STIMULUS
* A nested sweep of the two state sources gives the four input states. Its scale is one source only, so the
* table carries both states as columns.
vand2_state_a AND2_STATE_A 0 0
vand2_state_b AND2_STATE_B 0 0
band2_in_a AND2_IN_A 0 v='1.65 + 0.65*V(AND2_STATE_A)'
band2_in_a_n AND2_IN_A_N 0 v='2.30 - 0.65*V(AND2_STATE_A)'
band2_in_b AND2_IN_B 0 v='1.65 + 0.65*V(AND2_STATE_B)'
band2_in_b_n AND2_IN_B_N 0 v='2.30 - 0.65*V(AND2_STATE_B)'
xand2_driver_a AND2_IN_A AND2_IN_A_N AND2_A AND2_A_N VDD VSS VBN VBP buf_x1
xand2_driver_b AND2_IN_B AND2_IN_B_N AND2_B AND2_B_N VDD VSS VBN VBP buf_x1

* CMOS2FSCL UNDER TEST
vcmos2fscl_supply VDD_CMOS2FSCL 0 {vdd}
vcmos2fscl_state CMOS2FSCL_STATE 0 0
bcmos2fscl_a CMOS2FSCL_A 0 v='{vdd}*V(CMOS2FSCL_STATE)'
xcmos2fscl CMOS2FSCL_A CMOS2FSCL_Y CMOS2FSCL_Y_N VDD_CMOS2FSCL VSS VBN VBP cmos2fscl
xcmos2fscl_load CMOS2FSCL_Y CMOS2FSCL_Y_N CMOS2FSCL_LOAD_Y CMOS2FSCL_LOAD_Y_N VDD VSS VBN VBP buf_x1

* CMOS2FSCL LOAD REPLICAS
ecmos2fscl_replica_y CMOS2FSCL_COPY_Y 0 CMOS2FSCL_Y 0 1
vcmos2fscl_replica_y CMOS2FSCL_COPY_Y CMOS2FSCL_SOURCE_Y 0
xcmos2fscl_replica_y VSS VSS CMOS2FSCL_SOURCE_Y VDD sg13_hv_pmos w=0.5u l=0.6u
ecmos2fscl_replica_y_n CMOS2FSCL_COPY_Y_N 0 CMOS2FSCL_Y_N 0 1
vcmos2fscl_replica_y_n CMOS2FSCL_COPY_Y_N CMOS2FSCL_SOURCE_Y_N 0
xcmos2fscl_replica_y_n VSS VSS CMOS2FSCL_SOURCE_Y_N VDD sg13_hv_pmos w=0.5u l=0.6u

* CMOS2FSCL DIVIDER
* The supply also feeds the divider that makes REF, and no port shows its current. A copy with VBN on VSS has no
* tail, so its supply less the current of its two loads is the divider's alone.
vcmos2fscl_divider_supply VDD_CMOS2FSCL_DIVIDER 0 {vdd}
xcmos2fscl_divider VSS CMOS2FSCL_DIVIDER_Y CMOS2FSCL_DIVIDER_Y_N VDD_CMOS2FSCL_DIVIDER VSS VSS VBP cmos2fscl
ecmos2fscl_divider_replica_y CMOS2FSCL_DIVIDER_COPY_Y 0 CMOS2FSCL_DIVIDER_Y 0 1
vcmos2fscl_divider_replica_y CMOS2FSCL_DIVIDER_COPY_Y CMOS2FSCL_DIVIDER_SOURCE_Y 0
xcmos2fscl_divider_replica_y VSS VSS CMOS2FSCL_DIVIDER_SOURCE_Y VDD sg13_hv_pmos w=0.5u l=0.6u
ecmos2fscl_divider_replica_y_n CMOS2FSCL_DIVIDER_COPY_Y_N 0 CMOS2FSCL_DIVIDER_Y_N 0 1
vcmos2fscl_divider_replica_y_n CMOS2FSCL_DIVIDER_COPY_Y_N CMOS2FSCL_DIVIDER_SOURCE_Y_N 0
xcmos2fscl_divider_replica_y_n VSS VSS CMOS2FSCL_DIVIDER_SOURCE_Y_N VDD sg13_hv_pmos w=0.5u l=0.6u

* FSCL2CMOS UNDER TEST
* Y drives CMOS gates, which draw no current at DC, so it has no load here.
vfscl2cmos_supply VDD_FSCL2CMOS 0 {vdd}
vfscl2cmos_state FSCL2CMOS_STATE 0 0
bfscl2cmos_in FSCL2CMOS_IN 0 v='1.65 + 0.65*V(FSCL2CMOS_STATE)'
bfscl2cmos_in_n FSCL2CMOS_IN_N 0 v='2.30 - 0.65*V(FSCL2CMOS_STATE)'
xfscl2cmos_driver FSCL2CMOS_IN FSCL2CMOS_IN_N FSCL2CMOS_A FSCL2CMOS_A_N VDD VSS VBN VBP buf_x1
xfscl2cmos FSCL2CMOS_A FSCL2CMOS_A_N FSCL2CMOS_Y VDD_FSCL2CMOS VSS VBN VBP fscl2cmos

* BUF_X2 UNDER TEST
* Its loads are two unit loads in parallel, so each replica is too.
vbuf_x2_supply VDD_BUF_X2 0 {vdd}
xbuf_x2_driver STATE_A STATE_A_N BUF_X2_A BUF_X2_A_N VDD VSS VBN VBP buf_x1
xbuf_x2 BUF_X2_A BUF_X2_A_N BUF_X2_Y BUF_X2_Y_N VDD_BUF_X2 VSS VBN VBP buf_x2
xbuf_x2_load BUF_X2_Y BUF_X2_Y_N BUF_X2_LOAD_Y BUF_X2_LOAD_Y_N VDD VSS VBN VBP buf_x1
ebuf_x2_replica_y BUF_X2_COPY_Y 0 BUF_X2_Y 0 1
vbuf_x2_replica_y BUF_X2_COPY_Y BUF_X2_SOURCE_Y 0
xbuf_x2_replica_y VSS VSS BUF_X2_SOURCE_Y VDD sg13_hv_pmos w=0.5u l=0.6u m=2
ebuf_x2_replica_y_n BUF_X2_COPY_Y_N 0 BUF_X2_Y_N 0 1
vbuf_x2_replica_y_n BUF_X2_COPY_Y_N BUF_X2_SOURCE_Y_N 0
xbuf_x2_replica_y_n VSS VSS BUF_X2_SOURCE_Y_N VDD sg13_hv_pmos w=0.5u l=0.6u m=2

* TIE UNDER TEST
* The tie has one state, which a sweep of a source of its own over one point writes as a table.
vtie_supply VDD_TIE 0 {vdd}
vtie_state TIE_STATE 0 0
xtie TIE_Y TIE_Y_N VDD_TIE VSS VBN VBP tie
xtie_load TIE_Y TIE_Y_N TIE_LOAD_Y TIE_LOAD_Y_N VDD VSS VBN VBP buf_x1
etie_replica_y TIE_COPY_Y 0 TIE_Y 0 1
vtie_replica_y TIE_COPY_Y TIE_SOURCE_Y 0
xtie_replica_y VSS VSS TIE_SOURCE_Y VDD sg13_hv_pmos w=0.5u l=0.6u
etie_replica_y_n TIE_COPY_Y_N 0 TIE_Y_N 0 1
vtie_replica_y_n TIE_COPY_Y_N TIE_SOURCE_Y_N 0
xtie_replica_y_n VSS VSS TIE_SOURCE_Y_N VDD sg13_hv_pmos w=0.5u l=0.6u

* AND3_X1 UNDER TEST
vand3_supply VDD_AND3 0 {vdd}
xand3 AND3_A AND3_A_N AND3_B AND3_B_N AND3_C AND3_C_N AND3_Y AND3_Y_N VDD_AND3 VSS VBN VBP and3_x1
xand3_load AND3_Y AND3_Y_N AND3_LOAD_Y AND3_LOAD_Y_N VDD VSS VBN VBP buf_x1
eand3_replica_y AND3_COPY_Y 0 AND3_Y 0 1
vand3_replica_y AND3_COPY_Y AND3_SOURCE_Y 0
xand3_replica_y VSS VSS AND3_SOURCE_Y VDD sg13_hv_pmos w=0.5u l=0.6u
eand3_replica_y_n AND3_COPY_Y_N 0 AND3_Y_N 0 1
vand3_replica_y_n AND3_COPY_Y_N AND3_SOURCE_Y_N 0
xand3_replica_y_n VSS VSS AND3_SOURCE_Y_N VDD sg13_hv_pmos w=0.5u l=0.6u

* AND3_X1 STIMULUS
* ngspice nests two sweep sources at most, so the outer one counts B and C as 2 B + C, from 0 to 3, and the
* inner one sweeps A.
vand3_state_a AND3_STATE_A 0 0
vand3_state_bc AND3_STATE_BC 0 0
band3_state_b AND3_STATE_B 0 v='u(V(AND3_STATE_BC) - 1.5)'
band3_state_c AND3_STATE_C 0 v='V(AND3_STATE_BC) - 2*V(AND3_STATE_B)'
band3_in_a AND3_IN_A 0 v='1.65 + 0.65*V(AND3_STATE_A)'
band3_in_a_n AND3_IN_A_N 0 v='2.30 - 0.65*V(AND3_STATE_A)'
band3_in_b AND3_IN_B 0 v='1.65 + 0.65*V(AND3_STATE_B)'
band3_in_b_n AND3_IN_B_N 0 v='2.30 - 0.65*V(AND3_STATE_B)'
band3_in_c AND3_IN_C 0 v='1.65 + 0.65*V(AND3_STATE_C)'
band3_in_c_n AND3_IN_C_N 0 v='2.30 - 0.65*V(AND3_STATE_C)'
xand3_driver_a AND3_IN_A AND3_IN_A_N AND3_A AND3_A_N VDD VSS VBN VBP buf_x1
xand3_driver_b AND3_IN_B AND3_IN_B_N AND3_B AND3_B_N VDD VSS VBN VBP buf_x1
xand3_driver_c AND3_IN_C AND3_IN_C_N AND3_C AND3_C_N VDD VSS VBN VBP buf_x1

.control
dc vstate 0 1 1
let supply_a = -i(vdut_supply)
let vy = v(Y)
let vy_n = v(Y_N)
let load_y_a = i(vreplica_y)
let load_y_n_a = i(vreplica_y_n)
set wr_singlescale
set wr_vecnames
wrdata dc.txt supply_a vy vy_n load_y_a load_y_n_a
let supply_a = -i(vbuf_x2_supply)
let vy = v(BUF_X2_Y)
let vy_n = v(BUF_X2_Y_N)
let load_y_a = i(vbuf_x2_replica_y)
let load_y_n_a = i(vbuf_x2_replica_y_n)
wrdata dc_buf_x2.txt supply_a vy vy_n load_y_a load_y_n_a
dc vand2_state_a 0 1 1 vand2_state_b 0 1 1
let state_a = v(AND2_STATE_A)
let state_b = v(AND2_STATE_B)
let supply_a = -i(vand2_supply)
let vy = v(AND2_Y)
let vy_n = v(AND2_Y_N)
let load_y_a = i(vand2_replica_y)
let load_y_n_a = i(vand2_replica_y_n)
wrdata dc_and2_x1.txt state_a state_b supply_a vy vy_n load_y_a load_y_n_a
dc vcmos2fscl_state 0 1 1
let supply_a = -i(vcmos2fscl_supply)
let vy = v(CMOS2FSCL_Y)
let vy_n = v(CMOS2FSCL_Y_N)
let load_y_a = i(vcmos2fscl_replica_y)
let load_y_n_a = i(vcmos2fscl_replica_y_n)
let divider_supply_a = -i(vcmos2fscl_divider_supply)
let divider_loads_a = i(vcmos2fscl_divider_replica_y) + i(vcmos2fscl_divider_replica_y_n)
wrdata dc_cmos2fscl.txt supply_a vy vy_n load_y_a load_y_n_a divider_supply_a divider_loads_a
dc vfscl2cmos_state 0 1 1
let supply_a = -i(vfscl2cmos_supply)
let vy = v(FSCL2CMOS_Y)
let rail = v(VDD_FSCL2CMOS)
wrdata dc_fscl2cmos.txt supply_a vy rail
dc vtie_state 0 0 1
let supply_a = -i(vtie_supply)
let vy = v(TIE_Y)
let vy_n = v(TIE_Y_N)
let load_y_a = i(vtie_replica_y)
let load_y_n_a = i(vtie_replica_y_n)
wrdata dc_tie.txt supply_a vy vy_n load_y_a load_y_n_a
dc vand3_state_a 0 1 1 vand3_state_bc 0 3 1
let state_a = v(AND3_STATE_A)
let state_b = v(AND3_STATE_B)
let state_c = v(AND3_STATE_C)
let supply_a = -i(vand3_supply)
let vy = v(AND3_Y)
let vy_n = v(AND3_Y_N)
let load_y_a = i(vand3_replica_y)
let load_y_n_a = i(vand3_replica_y_n)
wrdata dc_and3_x1.txt state_a state_b state_c supply_a vy vy_n load_y_a load_y_n_a
.endc

.end
