.subckt dhalo_ota2 vdd vss inp inn outp outn vcm ibias

* BIAS
* The cascode bias nc and the load bias pb feed each other, and with no current in either both stay
* off. xmst lifts nc off vss at power-up, and xmb4 is sized for its current as well.
xmb0 ibias ibias vss vss sg13_lv_nmos w=12u l=0.5u ng=2 $ two 6u/0.5u units of 15.6 uA, gm/ID 16 keeps the tail in saturation at ss_cold
xmb1 pbc ibias vss vss sg13_lv_nmos w=12u l=0.5u ng=2 $ two units into the PMOS load diode
xmb1c pb nc pbc vss sg13_lv_nmos w=3u l=0.25u ng=2 $ cascode puts xmb1 at the tail's VDS, so the fixed loads track the tail
xmb2 pb pb vdd vdd sg13_lv_pmos w=13u l=0.5u ng=2 $ PMOS unit 6.5u/0.5u, gm/ID 10; L 0.5u keeps the drain load on x1 small
xmb3 nc pb vdd vdd sg13_lv_pmos w=6.5u l=0.5u ng=1 $ one unit for the cascode bias
xmb4 nc nc vss vss sg13_lv_nmos w=1.2u l=3.2u ng=1 $ gm/ID 4, sets nc 0.17 to 0.26 V above the cascode's own VGS
xmst nc vss vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ 3.5 uA start-up leak at ss_cold; with 0.5 uA the operating point fell back to source stepping

* INPUT PAIR
xmt tail ibias vss vss sg13_lv_nmos w=120u l=0.5u ng=20 $ 20 units, 280 uA
xm1 x1 inp tail vss sg13_lv_nmos w=44u l=0.35u ng=10 $ gm/ID 16 at L 0.35u, 140 uA, ft 3.4 GHz; the short L almost halves the input capacitance that loads Rz
xm2 x2 inn tail vss sg13_lv_nmos w=44u l=0.35u ng=10 $ matched to xm1

* FIRST STAGE LOADS
xm3 x1 pb vdd vdd sg13_lv_pmos w=39u l=0.5u ng=6 $ fixed part, 6 units
xm4 x2 pb vdd vdd sg13_lv_pmos w=39u l=0.5u ng=6 $ matched to xm3
xm3c x1 ncm vdd vdd sg13_lv_pmos w=24u l=0.25u ng=3 $ CMFB part, 41 uA; L 0.25u keeps the gate load on ncm small
xm4c x2 ncm vdd vdd sg13_lv_pmos w=24u l=0.25u ng=3 $ matched to xm3c
xmx1 x1 x2 vdd vdd sg13_lv_pmos w=0.98u l=0.13u ng=1 $ cross-coupled, a 1/53 copy of xm5 whose 110 uS cancels about two thirds of the first-stage conductance
xmx2 x2 x1 vdd vdd sg13_lv_pmos w=0.98u l=0.13u ng=1 $ matched to xmx1

* SECOND STAGE
xm5 outp x1 vdd vdd sg13_lv_pmos w=52u l=0.13u ng=20 $ gm/ID 10 at L 0.13u, 580 uA; the short L keeps the gate load on x1 small
xm6 outn x2 vdd vdd sg13_lv_pmos w=52u l=0.13u ng=20 $ matched to xm5
xm7 sp ibias vss vss sg13_lv_nmos w=240u l=0.5u ng=40 $ 40 units
xm8 sn ibias vss vss sg13_lv_nmos w=240u l=0.5u ng=40 $ matched to xm7
xm7c outp nc sp vss sg13_lv_nmos w=60u l=0.25u ng=40 $ cascode, narrow to keep the output node light
xm8c outn nc sn vss sg13_lv_nmos w=60u l=0.25u ng=40 $ matched to xm7c

* MILLER COMPENSATION
xrcp x1 zp vss rppd w=2u l=10u $ 1.3 kOhm, swept for phase margin against the delay at 100 MHz
xrcn x2 zn vss rppd w=2u l=10u $ matched to xrcp
xccp zp outp cap_cmim w=14u l=14u $ 0.30 pF
xccn zn outn cap_cmim w=14u l=14u $ matched to xccp

* COMMON-MODE FEEDBACK
xmta ta ibias vss vss sg13_lv_nmos w=18u l=0.5u ng=3 $ 3 units, 48 uA
xmtb tb ibias vss vss sg13_lv_nmos w=18u l=0.5u ng=3 $ 3 units, 48 uA
xma ncm outp ta vss sg13_lv_nmos w=12u l=0.5u ng=2 $ gm/ID 18 at 20 to 28 uA
xmb nref vcm ta vss sg13_lv_nmos w=12u l=0.5u ng=2 $ matched to xma
xmc ncm outn tb vss sg13_lv_nmos w=12u l=0.5u ng=2 $ matched to xma
xmd nref vcm tb vss sg13_lv_nmos w=12u l=0.5u ng=2 $ matched to xma
xme ncm ncm vdd vdd sg13_lv_pmos w=24u l=0.25u ng=3 $ diode, 1:1 into xm3c and xm4c; wide for drain room of xma at ss_hot
xmf nref nref vdd vdd sg13_lv_pmos w=24u l=0.25u ng=3 $ balances xme

* WIRE LOADS
xcp1 ibias vss cparasitic c=5f $ bias input route
xcp2 pb vss cparasitic c=5f $ local gate bus
xcp3 pbc vss cparasitic c=3f $ local node
xcp4 nc vss cparasitic c=5f $ cascode gate bus across both outputs
xcp5 tail vss cparasitic c=5f $ local node
xcp6 x1 vss cparasitic c=5f $ first-stage output route to xm5 and Cc
xcp7 x2 vss cparasitic c=5f $ first-stage output route to xm6 and Cc
xcp8 sp vss cparasitic c=5f $ local node
xcp9 sn vss cparasitic c=5f $ local node
xcp10 outp vss cparasitic c=10f $ output route inside the cell
xcp11 outn vss cparasitic c=10f $ output route inside the cell
xcp12 ncm vss cparasitic c=5f $ CMFB gate bus
xcp13 nref vss cparasitic c=5f $ local node
xcp14 ta vss cparasitic c=5f $ local node
xcp15 tb vss cparasitic c=5f $ local node
.ends dhalo_ota2
