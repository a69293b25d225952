.subckt dhalo_ota1 vdd vss inp inn outp outn vcm ibias

* BIAS
* The cascode bias nc and the load bias pb feed each other, and with no current in either both stay
* off. xmst lifts nc off vss at power-up, and xmb4 is sized for its current as well.
xmb0 ibias ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 $ two 5u/0.5u units, so each 6u unit below copies 1.2 I_ref / 2 (18 uA at tt) for a 1 GHz loop
xmb1 pbc ibias vss vss sg13_lv_nmos w=12u l=0.5u ng=2 $ two units into the PMOS load diode
xmb1c pb nc pbc vss sg13_lv_nmos w=4u l=0.25u ng=2 $ cascode puts xmb1 at the tail's VDS, so the fixed loads track the tail
xmb2 pb pb vdd vdd sg13_lv_pmos w=13u l=1u ng=2 $ PMOS unit 6.5u/1u, gm/ID 7 at 18 uA for low gds
xmb3 nc pb vdd vdd sg13_lv_pmos w=6.5u l=1u ng=1 $ one unit for the cascode bias
xmb4 nc nc vss vss sg13_lv_nmos w=1.2u l=2.5u ng=1 $ gm/ID 4, sets nc 0.15 to 0.22 V above the cascode's own VGS
xmst nc vss vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ 3.5 uA start-up leak at ss_cold; with 0.5 uA the operating point fell back to source stepping

* INPUT PAIR
xmt tail ibias vss vss sg13_lv_nmos w=144u l=0.5u ng=24 $ 24 units, 430 uA
xm1 x1 inp tail vss sg13_lv_nmos w=72u l=0.5u ng=12 $ gm/ID 15.5 at L 0.5u and 213 uA; L 1u would triple the gate load on the sum node
xm2 x2 inn tail vss sg13_lv_nmos w=72u l=0.5u ng=12 $ matched to xm1

* FIRST STAGE LOADS
xm3 x1 pb vdd vdd sg13_lv_pmos w=52u l=1u ng=8 $ fixed part, 8 units, gm/gds 100 at L 1u
xm4 x2 pb vdd vdd sg13_lv_pmos w=52u l=1u ng=8 $ matched to xm3
xm3c x1 ncm vdd vdd sg13_lv_pmos w=12u l=0.25u ng=3 $ CMFB part, 55 uA; L 0.25u keeps the gate load on ncm small
xm4c x2 ncm vdd vdd sg13_lv_pmos w=12u l=0.25u ng=3 $ matched to xm3c
xmx1 x1 x2 vdd vdd sg13_lv_pmos w=2.2u l=0.25u ng=1 $ cross-coupled, its 100 uS cancels about 60 % of the first-stage conductance
xmx2 x2 x1 vdd vdd sg13_lv_pmos w=2.2u l=0.25u ng=1 $ matched to xmx1

* SECOND STAGE
xm5 outp x1 vdd vdd sg13_lv_pmos w=120u l=0.25u ng=24 $ gm/ID 9.3 at L 0.25u and 690 uA
xm6 outn x2 vdd vdd sg13_lv_pmos w=120u l=0.25u ng=24 $ matched to xm5
xm7 sp ibias vss vss sg13_lv_nmos w=228u l=0.5u ng=38 $ 38 units
xm8 sn ibias vss vss sg13_lv_nmos w=228u l=0.5u ng=38 $ matched to xm7
xm7c outp nc sp vss sg13_lv_nmos w=76u l=0.25u ng=38 $ cascode keeps the output resistance well above the R2 load
xm8c outn nc sn vss sg13_lv_nmos w=76u l=0.25u ng=38 $ matched to xm7c

* MILLER COMPENSATION
xrcp x1 zp vss rppd w=2u l=6u $ 0.8 kOhm, swept for phase margin at ss_cold and ff_cold
xrcn x2 zn vss rppd w=2u l=6u $ matched to xrcp
xccp zp outp cap_cmim w=17u l=17u $ 0.43 pF, loop crossing near 0.93 GHz at tt with 62 deg at ff_cold; 0.34 pF gave 54 deg there at this current
xccn zn outn cap_cmim w=17u l=17u $ matched to xccp

* COMMON-MODE FEEDBACK
xmta ta ibias vss vss sg13_lv_nmos w=18u l=0.5u ng=3 $ 3 units, 55 uA
xmtb tb ibias vss vss sg13_lv_nmos w=18u l=0.5u ng=3 $ 3 units, 55 uA
xma ncm outp ta vss sg13_lv_nmos w=12u l=0.5u ng=2 $ about 27 uA each
xmb nref vcm ta vss sg13_lv_nmos w=12u l=0.5u ng=2 $ matched to xma
xmc ncm outn tb vss sg13_lv_nmos w=12u l=0.5u ng=2 $ matched to xma
xmd nref vcm tb vss sg13_lv_nmos w=12u l=0.5u ng=2 $ matched to xma
xme ncm ncm vdd vdd sg13_lv_pmos w=12u l=0.25u ng=3 $ diode, 1:1 into xm3c and xm4c
xmf nref nref vdd vdd sg13_lv_pmos w=12u l=0.25u ng=3 $ balances xme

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
.ends dhalo_ota1
