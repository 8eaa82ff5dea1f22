* lna operating point of the schematic at tt: the numbers of doc/hand_sizing.rst
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/lna/lna.spice
.temp 27
Vdd vdd 0 1.2
Rtee in 0 10meg
Xdut in out vdd 0 lna

.control
set num_threads=1
op
print @n.xdut.xm1.nsg13_lv_nmos[ids] @n.xdut.xm1.nsg13_lv_nmos[gm] @n.xdut.xm1.nsg13_lv_nmos[gds] @n.xdut.xm1.nsg13_lv_nmos[cgg] @n.xdut.xm1.nsg13_lv_nmos[vgs] @n.xdut.xm1.nsg13_lv_nmos[vds] @n.xdut.xm1.nsg13_lv_nmos[vdss]
print @n.xdut.xm2.nsg13_lv_pmos[ids] @n.xdut.xm2.nsg13_lv_pmos[gm] @n.xdut.xm2.nsg13_lv_pmos[gds] @n.xdut.xm2.nsg13_lv_pmos[cgg] @n.xdut.xm2.nsg13_lv_pmos[vgs] @n.xdut.xm2.nsg13_lv_pmos[vds] @n.xdut.xm2.nsg13_lv_pmos[vdss]
print @n.xdut.xm3.nsg13_lv_nmos[ids] @n.xdut.xm3.nsg13_lv_nmos[gm] @n.xdut.xm3.nsg13_lv_nmos[gds] @n.xdut.xm3.nsg13_lv_nmos[cgg] @n.xdut.xm3.nsg13_lv_nmos[vgs] @n.xdut.xm3.nsg13_lv_nmos[vds] @n.xdut.xm3.nsg13_lv_nmos[vdss]
print @n.xdut.xm3r.nsg13_lv_nmos[ids] @n.xdut.xm3r.nsg13_lv_nmos[gm] @n.xdut.xm3r.nsg13_lv_nmos[gds] @n.xdut.xm3r.nsg13_lv_nmos[cgg] @n.xdut.xm3r.nsg13_lv_nmos[vgs] @n.xdut.xm3r.nsg13_lv_nmos[vds] @n.xdut.xm3r.nsg13_lv_nmos[vdss]
print @n.xdut.xm4.nsg13_lv_nmos[ids] @n.xdut.xm4.nsg13_lv_nmos[gm] @n.xdut.xm4.nsg13_lv_nmos[gds] @n.xdut.xm4.nsg13_lv_nmos[cgg] @n.xdut.xm4.nsg13_lv_nmos[vgs] @n.xdut.xm4.nsg13_lv_nmos[vds] @n.xdut.xm4.nsg13_lv_nmos[vdss]
print @n.xdut.xm5.nsg13_lv_pmos[ids] @n.xdut.xm5.nsg13_lv_pmos[gm] @n.xdut.xm5.nsg13_lv_pmos[gds] @n.xdut.xm5.nsg13_lv_pmos[cgg] @n.xdut.xm5.nsg13_lv_pmos[vgs] @n.xdut.xm5.nsg13_lv_pmos[vds] @n.xdut.xm5.nsg13_lv_pmos[vdss]
print @n.xdut.xm5r.nsg13_lv_pmos[ids] @n.xdut.xm5r.nsg13_lv_pmos[gm] @n.xdut.xm5r.nsg13_lv_pmos[gds] @n.xdut.xm5r.nsg13_lv_pmos[cgg] @n.xdut.xm5r.nsg13_lv_pmos[vgs] @n.xdut.xm5r.nsg13_lv_pmos[vds] @n.xdut.xm5r.nsg13_lv_pmos[vdss]
print @n.xdut.xmb.nsg13_lv_pmos[ids] @n.xdut.xmb.nsg13_lv_pmos[gm] @n.xdut.xmb.nsg13_lv_pmos[gds] @n.xdut.xmb.nsg13_lv_pmos[cgg] @n.xdut.xmb.nsg13_lv_pmos[vgs] @n.xdut.xmb.nsg13_lv_pmos[vds] @n.xdut.xmb.nsg13_lv_pmos[vdss]
print v(in) v(out) v(xdut.y) v(xdut.g2) v(xdut.g5) v(xdut.g4) v(xdut.vb) -i(Vdd)
.endc
.end
