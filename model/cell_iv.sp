Arisegrom model block: cell and switch current against the bitline level
* a 0 cell behind its switch with the wordline and segment select at VDD, the GBL swept from VDD down
vwordline wordline 0 {vdd}
vselect select 0 {vdd}
vbitline bitline 0 {vdd}
xcell wordline segment 0 rom_cell0
xswitch bitline segment 0 select 0 0 seg_switch
.dc vbitline 0 {vdd} {vdd/20}
.end
