array_read: one read stack against fifteen idle ones on the drawn array
.include $ROOT/cells/decoder.spice
.include $ROOT/cells/write_driver.spice
.include $ROOT/cells/read_column.spice

* supplies, active mode
vvss vss 0 0
vdd vdd vss {vdd}
vdda vdda vss {vdd}
vpwa pwa vss 0

xarr wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ vdda vss pwa array

* idle stacks of column 15
.ic v(xarr.xr1c15_q)=0 v(xarr.xr1c15_qb)={vdd} v(xarr.xr2c15_q)=0 v(xarr.xr2c15_qb)={vdd}
.ic v(xarr.xr3c15_q)=0 v(xarr.xr3c15_qb)={vdd} v(xarr.xr4c15_q)=0 v(xarr.xr4c15_qb)={vdd}
.ic v(xarr.xr5c15_q)=0 v(xarr.xr5c15_qb)={vdd} v(xarr.xr6c15_q)=0 v(xarr.xr6c15_qb)={vdd}
.ic v(xarr.xr7c15_q)=0 v(xarr.xr7c15_qb)={vdd} v(xarr.xr8c15_q)=0 v(xarr.xr8c15_qb)={vdd}
.ic v(xarr.xr9c15_q)=0 v(xarr.xr9c15_qb)={vdd} v(xarr.xr10c15_q)=0 v(xarr.xr10c15_qb)={vdd}
.ic v(xarr.xr11c15_q)=0 v(xarr.xr11c15_qb)={vdd} v(xarr.xr12c15_q)=0 v(xarr.xr12c15_qb)={vdd}
.ic v(xarr.xr13c15_q)=0 v(xarr.xr13c15_qb)={vdd} v(xarr.xr14c15_q)=0 v(xarr.xr14c15_qb)={vdd}

* stimulus through kit buffers
* word 0 is written with zeros, then word 15 with a one in column 15 alone
vgw gw_host vss pwl(0 {vdd} 2n {vdd} 2.1n 0 4n 0 4.1n {vdd} 6n {vdd} 6.1n 0 8n 0 8.1n {vdd})
xbgw gw_host vss vss vdd vdd gw_n sky130_fd_sc_hd__buf_8
vsel0 sel0_host vss pwl(0 0 5n 0 5.1n {vdd})
xbsel0 sel0_host vss vss vdd vdd sel0_n sky130_fd_sc_hd__buf_2
vsel15 sel15_host vss pwl(0 {vdd} 5n {vdd} 5.1n 0)
xbsel15 sel15_host vss vss vdd vdd sel15_n sky130_fd_sc_hd__buf_2
vdin din_host vss pwl(0 0 5n 0 5.1n {vdd})
xbdin din_host vss vss vdd vdd din sky130_fd_sc_hd__buf_2

* reads of word 15, then word 0, each after a precharge
vpre pre_host vss pwl(0 0 10n 0 10.1n {vdd} 18n {vdd} 18.1n 0 22n 0 22.1n {vdd})
xbpre pre_host vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_8
vck ck_host vss pwl(0 0 11n 0 11.1n {vdd} 16n {vdd} 16.1n 0 23n 0 23.1n {vdd} 28n {vdd} 28.1n 0)
xbck ck_host vss vss vdd vdd ck_n sky130_fd_sc_hd__buf_8
vra ra_host vss pwl(0 {vdd} 20n {vdd} 20.1n 0)
xbra ra_host vss vss vdd vdd ra sky130_fd_sc_hd__buf_2

* write wordlines
xw0  sel0_n  vss gw_n wwl0  vss vdd vss decoder_row
xw1  vdd     vss gw_n wwl1  vss vdd vss decoder_row
xw2  vdd     vss gw_n wwl2  vss vdd vss decoder_row
xw3  vdd     vss gw_n wwl3  vss vdd vss decoder_row
xw4  vdd     vss gw_n wwl4  vss vdd vss decoder_row
xw5  vdd     vss gw_n wwl5  vss vdd vss decoder_row
xw6  vdd     vss gw_n wwl6  vss vdd vss decoder_row
xw7  vdd     vss gw_n wwl7  vss vdd vss decoder_row
xw8  vdd     vss gw_n wwl8  vss vdd vss decoder_row
xw9  vdd     vss gw_n wwl9  vss vdd vss decoder_row
xw10 vdd     vss gw_n wwl10 vss vdd vss decoder_row
xw11 vdd     vss gw_n wwl11 vss vdd vss decoder_row
xw12 vdd     vss gw_n wwl12 vss vdd vss decoder_row
xw13 vdd     vss gw_n wwl13 vss vdd vss decoder_row
xw14 vdd     vss gw_n wwl14 vss vdd vss decoder_row
xw15 sel15_n vss gw_n wwl15 vss vdd vss decoder_row

* read decoder, address bits tied together so it picks word 15 or word 0
xrdec ra ra ra ra vdd vdd ck_n vss
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ dwl vdd vss decoder

* columns
xwd0  vss vss wbl0  wblb0  vdd vss write_driver
xwd1  vss vss wbl1  wblb1  vdd vss write_driver
xwd2  vss vss wbl2  wblb2  vdd vss write_driver
xwd3  vss vss wbl3  wblb3  vdd vss write_driver
xwd4  vss vss wbl4  wblb4  vdd vss write_driver
xwd5  vss vss wbl5  wblb5  vdd vss write_driver
xwd6  vss vss wbl6  wblb6  vdd vss write_driver
xwd7  vss vss wbl7  wblb7  vdd vss write_driver
xwd8  vss vss wbl8  wblb8  vdd vss write_driver
xwd9  vss vss wbl9  wblb9  vdd vss write_driver
xwd10 vss vss wbl10 wblb10 vdd vss write_driver
xwd11 vss vss wbl11 wblb11 vdd vss write_driver
xwd12 vss vss wbl12 wblb12 vdd vss write_driver
xwd13 vss vss wbl13 wblb13 vdd vss write_driver
xwd14 vss vss wbl14 wblb14 vdd vss write_driver
xwd15 din vss wbl15 wblb15 vdd vss write_driver
xrc0  rbl0  pre_n vdd vss rdata0  vdd vss read_column
xrc1  rbl1  pre_n vdd vss rdata1  vdd vss read_column
xrc2  rbl2  pre_n vdd vss rdata2  vdd vss read_column
xrc3  rbl3  pre_n vdd vss rdata3  vdd vss read_column
xrc4  rbl4  pre_n vdd vss rdata4  vdd vss read_column
xrc5  rbl5  pre_n vdd vss rdata5  vdd vss read_column
xrc6  rbl6  pre_n vdd vss rdata6  vdd vss read_column
xrc7  rbl7  pre_n vdd vss rdata7  vdd vss read_column
xrc8  rbl8  pre_n vdd vss rdata8  vdd vss read_column
xrc9  rbl9  pre_n vdd vss rdata9  vdd vss read_column
xrc10 rbl10 pre_n vdd vss rdata10 vdd vss read_column
xrc11 rbl11 pre_n vdd vss rdata11 vdd vss read_column
xrc12 rbl12 pre_n vdd vss rdata12 vdd vss read_column
xrc13 rbl13 pre_n vdd vss rdata13 vdd vss read_column
xrc14 rbl14 pre_n vdd vss rdata14 vdd vss read_column
xrc15 rbl15 pre_n vdd vss rdata15 vdd vss read_column

.tran 10p 30n 0 50p

.control
set num_threads=1
save vdd ck_n rwl15 xrc0.sense xrc1.sense xrc2.sense xrc3.sense xrc4.sense xrc5.sense
+ xrc6.sense xrc7.sense xrc8.sense xrc9.sense xrc10.sense xrc11.sense xrc12.sense
+ xrc13.sense xrc14.sense xrc15.sense
run

* sense outputs at the end of each read: word 15 reads 1 in column 15 alone, word 0 reads 0
* a measure that fails keeps the preset -10, which counts as an error
meas tran supply find v(vdd) at=1n
let half = supply / 2
let errors = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let first = -10
  let second = -10
  meas tran first find v(xrc{$column}.sense) at=15.8n
  meas tran second find v(xrc{$column}.sense) at=27.8n
  if first < -1 | second < -1
    let errors = errors + 1
  end
  if $column = 15
    if first < half
      let errors = errors + 1
    end
  else
    if first > half
      let errors = errors + 1
    end
  end
  if second > half
    let errors = errors + 1
  end
end

* a stack that never conducts leaves the preset times, so read_ns comes out near a second
let t_clock = 0
let t_wordline = 0
let t_sense = 1
meas tran t_clock when v(ck_n)=half rise=1
meas tran t_wordline when v(rwl15)=half rise=1
meas tran t_sense when v(xrc15.sense)=half rise=1 from=10n
let read_ns = (t_sense - t_clock) * 1e9
let rbl_ns = (t_sense - t_wordline) * 1e9

* a wrong read in any column voids the time
if errors > 0
  let read_ns = 1000
end
print errors read_ns rbl_ns
.endc
.end
