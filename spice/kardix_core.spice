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

.ends kardix_core
