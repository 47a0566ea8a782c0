* kardix_core: analog top of the KARDIX current driver

.subckt kardix_core vdd vss vddd inp vcm vrx ibias out trim0 trim1 trim2 trim3 trim4 trim5

* bias
xbias vdd vss ibias ibn_op ibn_buf ibn_bpi ibn_bpo ibn_bni ibn_bno ibn_mnr ibn_cm
+ ibp_buf ibp_bpi ibp_bpo ibp_bni ibp_bno ibp_mpr ibp_mpb ibp_cm kx_bias

* x path
xop vdd vss inp vcm sense bottom v2 ibn_op kx_opamp
xbuf vdd vss v2 x dp dn ibn_buf ibp_buf kx_abbuf
xrx vdd vss x vrx sense bottom sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 kx_rx

* trim code, 1.8 V to vdd
xls0 vddd vdd vss trim0 t0 tb0 kx_lshift
xls1 vddd vdd vss trim1 t1 tb1 kx_lshift
xls2 vddd vdd vss trim2 t2 tb2 kx_lshift
xls3 vddd vdd vss trim3 t3 tb3 kx_lshift
xls4 vddd vdd vss trim4 t4 tb4 kx_lshift
xls5 vddd vdd vss trim5 t5 tb5 kx_lshift
xdeclo vdd vss t0 t1 t2 tb0 tb1 tb2 sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 kx_dec3
xdechi vdd vss t3 t4 t5 tb3 tb4 tb5 sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7 kx_dec3

* pmos mirror and its boosters
xmp vdd vss dp out gp gc bp vrefp ibp_mpr ibp_mpb kx_mirror_p
xbpi vdd vss dp vrefp gp ibn_bpi ibp_bpi kx_boost
xbpo vdd vss dp bp gc ibn_bpo ibp_bpo kx_boost

* nmos mirror, m_fb and their boosters
xmn vss dn out gn gcn a vrefn fbg ibn_mnr kx_mirror_n
xbni vdd vss dn vrefn gn ibn_bni ibp_bni kx_boost
xbno vdd vss dn a gcn ibn_bno ibp_bno kx_boost

* common-mode loop
xcm vdd vss out vcm fbg a ibn_cm ibp_cm kx_cmota

* well junctions that extraction leaves out, areas and perimeters from the layout: kx_abbuf's
* isolated p-well of M14 (at x) in its deep n-well tied to vdd, and the deep n-wells of M14 and M11
* to the substrate. kx_pw2dn and kx_ps2dn are the kit's junctions without their series resistance
* (tools/kit_junction.py), which ngspice makes a few picoohms at these areas
xpw2dn_m14 x vdd kx_pw2dn area=296.53 perim=71.40
xps2dn_m14 vss vdd kx_ps2dn area=379.11 perim=80.12
xps2dn_m11 vss vdd kx_ps2dn area=203.28 perim=65.90

* estimated wire loads between blocks, metal2 at 81 aF/um (0.3 um wide) or 110 aF/um (2 um wide),
* from a floorplan with kx_bias along the bottom (420 um), the x path on the left and the mirrors,
* boosters and kx_cmota on the right; lengths from that sketch
cw_x x vss 7f
cw_sense sense vss 7f
cw_bottom bottom vss 7f
cw_v2 v2 vss 4f
cw_dp dp vss 17f
cw_dn dn vss 17f
cw_out out vss 22f
cw_gp gp vss 5f
cw_gc gc vss 5f
cw_gn gn vss 5f
cw_gcn gcn vss 5f
cw_a a vss 5f
cw_fbg fbg vss 5f
cw_ibn_op ibn_op vss 16f
cw_ibn_buf ibn_buf vss 16f
cw_ibn_bpi ibn_bpi vss 24f
cw_ibn_bpo ibn_bpo vss 24f
cw_ibn_bni ibn_bni vss 24f
cw_ibn_bno ibn_bno vss 24f
cw_ibn_mnr ibn_mnr vss 24f
cw_ibn_cm ibn_cm vss 24f
cw_ibp_buf ibp_buf vss 16f
cw_ibp_bpi ibp_bpi vss 24f
cw_ibp_bpo ibp_bpo vss 24f
cw_ibp_bni ibp_bni vss 24f
cw_ibp_bno ibp_bno vss 24f
cw_ibp_mpr ibp_mpr vss 24f
cw_ibp_mpb ibp_mpb vss 24f
cw_ibp_cm ibp_cm vss 24f

.ends kardix_core
