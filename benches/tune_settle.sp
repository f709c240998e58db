tune_settle: tune lines after each low trial of the search, as gm error in the integration windows
.include build/gm_cell.spice
.include build/bias_gen.spice
.include build/tune_gen.spice
.include build/tune_dac.spice

* references as the IP sees them
vdd vdd 0 {vdd}
iref 0 ibias 10u
rref ibias 0 20meg
vcmsrc vcmref 0 0.45
rcm vcmref vcm 5k
xbias ibias vcm ibdac vbp vbpt vbpc vbn vbnc vbt vbs cmr vdd 0 bias_gen
xdac ibdac d0 d1 d2 d3 d4 d5 d0_b d1_b d2_b d3_b d4_b d5_b itune vdd 0 tune_dac
xtune itune vtn vtp vtune vdd 0 tune_gen

* bias and tune lines, wired past all seven cells as in the IP
cw_vbp vbp 0 60f
cw_vbpt vbpt 0 60f
cw_vbt vbt 0 60f
cw_vbs vbs 0 60f
cw_cmr cmr 0 60f
cw_vbpc vbpc 0 60f
cw_vbn vbn 0 60f
cw_vbnc vbnc 0 60f
cw_vtn vtn 0 60f
cw_vtp vtp 0 60f
cw_vcm vcm 0 20f
cw_ibdac ibdac 0 10f
cw_itune itune 0 10f

* Trials of the search from code 32 down to 0, one every 1 us
* The search changes the code at the clock edge that ends a compare cycle, then spends
* two cycles settling, one integrating (500 to 750 ns after the edge) and one comparing.
* Each bit is high for exactly one trial, with 200 ps edges into the kit's buffers.
vcode5 code5 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.0002u 0)
vcode4 code4 0 dc 0 pwl(0 0 1u 0 1.0002u {vdd} 2u {vdd} 2.0002u 0)
vcode3 code3 0 dc 0 pwl(0 0 2u 0 2.0002u {vdd} 3u {vdd} 3.0002u 0)
vcode2 code2 0 dc 0 pwl(0 0 3u 0 3.0002u {vdd} 4u {vdd} 4.0002u 0)
vcode1 code1 0 dc 0 pwl(0 0 4u 0 4.0002u {vdd} 5u {vdd} 5.0002u 0)
vcode0 code0 0 dc 0 pwl(0 0 5u 0 5.0002u {vdd} 6u {vdd} 6.0002u 0)

* code buffers as between the search and tune_dac
xbuf_code0 code0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xinv_code0 code0 0 0 vdd vdd d0_b sky130_fd_sc_hd__clkinv_1
xbuf_code1 code1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xinv_code1 code1 0 0 vdd vdd d1_b sky130_fd_sc_hd__clkinv_1
xbuf_code2 code2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xinv_code2 code2 0 0 vdd vdd d2_b sky130_fd_sc_hd__clkinv_1
xbuf_code3 code3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xinv_code3 code3 0 0 vdd vdd d3_b sky130_fd_sc_hd__clkinv_1
xbuf_code4 code4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xinv_code4 code4 0 0 vdd vdd d4_b sky130_fd_sc_hd__clkinv_1
xbuf_code5 code5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xinv_code5 code5 0 0 vdd vdd d5_b sky130_fd_sc_hd__clkinv_1
cw_code0 code0 0 15f
cw_code1 code1 0 15f
cw_code2 code2 0 15f
cw_code3 code3 0 15f
cw_code4 code4 0 15f
cw_code5 code5 0 15f
cw_d0 d0 0 10f
cw_d0_b d0_b 0 10f
cw_d1 d1 0 10f
cw_d1_b d1_b 0 10f
cw_d2 d2 0 10f
cw_d2_b d2_b 0 10f
cw_d3 d3 0 10f
cw_d3_b d3_b 0 10f
cw_d4 d4 0 10f
cw_d4_b d4_b 0 10f
cw_d5 d5 0 10f
cw_d5_b d5_b 0 10f

* Seven cells with the replica's window input (vrp, vrn) and outputs held at vcm
* Each cell's differential output current is then its gm times 150 mV.
vinp inps 0 0.525
vinn inns 0 0.375
rinp0 inps inp0 1k
rinn0 inns inn0 1k
xcell0 inp0 inn0 outp0 outn0 outp0 outn0 vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd 0 gm_cell
voutp0 outp0 0 0.45
voutn0 outn0 0 0.45
rinp1 inps inp1 1k
rinn1 inns inn1 1k
xcell1 inp1 inn1 outp1 outn1 outp1 outn1 vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd 0 gm_cell
voutp1 outp1 0 0.45
voutn1 outn1 0 0.45
rinp2 inps inp2 1k
rinn2 inns inn2 1k
xcell2 inp2 inn2 outp2 outn2 outp2 outn2 vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd 0 gm_cell
voutp2 outp2 0 0.45
voutn2 outn2 0 0.45
rinp3 inps inp3 1k
rinn3 inns inn3 1k
xcell3 inp3 inn3 outp3 outn3 outp3 outn3 vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd 0 gm_cell
voutp3 outp3 0 0.45
voutn3 outn3 0 0.45
rinp4 inps inp4 1k
rinn4 inns inn4 1k
xcell4 inp4 inn4 outp4 outn4 outp4 outn4 vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd 0 gm_cell
voutp4 outp4 0 0.45
voutn4 outn4 0 0.45
rinp5 inps inp5 1k
rinn5 inns inn5 1k
xcell5 inp5 inn5 outp5 outn5 outp5 outn5 vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd 0 gm_cell
voutp5 outp5 0 0.45
voutn5 outn5 0 0.45
rinp6 inps inp6 1k
rinn6 inns inn6 1k
xcell6 inp6 inn6 outp6 outn6 outp6 outn6 vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd 0 gm_cell
voutp6 outp6 0 0.45
voutn6 outn6 0 0.45

.control
set num_threads=1

* the trials in time
save i(voutp0) i(voutn0) i(voutp1) i(voutn1) i(voutp2) i(voutn2) i(voutp3) i(voutn3)
+ i(voutp4) i(voutn4) i(voutp5) i(voutn5) i(voutp6) i(voutn6) v(vdd)
tran 1n 7u
set results = $curplot
let supply = v(vdd)[0]
set supply = "$&supply"

* Settled output current of every cell at each trial's code, from its own operating point.
* Trial t holds code 2^(5-t), and code 0 in the last.
let settled = vector(49)
foreach trial 0 1 2 3 4 5 6
  foreach bit 0 1 2 3 4 5
    let level = $supply*($bit eq (5 - $trial))
    alter vcode$bit dc = $&level
  end
  op
  set point = $curplot
  let currents = vector(7)
  foreach k 0 1 2 3 4 5 6
    let currents[$k] = i(voutp$k) - i(voutn$k)
  end
  setplot $results
  foreach k 0 1 2 3 4 5 6
    let settled[7*$trial + $k] = {$point}.currents[$k]
  end
end

* worst error of any cell at the start and the end of each window
* Each edge value is interpolated between the two time points around it.
let worst_start = 0
let worst_end = 0
let worst_code0 = 0
foreach trial 0 1 2 3 4 5 6
  let start = $trial*1u + 500n
  let finish = $trial*1u + 750n
  set start = "$&start"
  set finish = "$&finish"
  foreach k 0 1 2 3 4 5 6
    let current = i(voutp$k) - i(voutn$k)
    let after = floor(length(time)*(1 - mean(time ge $start)) + 0.5)
    let at_start = current[after - 1] + (current[after] - current[after - 1])*($start - time[after - 1])/(time[after] - time[after - 1])
    let after = floor(length(time)*(1 - mean(time ge $finish)) + 0.5)
    let at_finish = current[after - 1] + (current[after] - current[after - 1])*($finish - time[after - 1])/(time[after] - time[after - 1])
    let reference = settled[7*$trial + $k]
    let error_start = 100*(at_start/reference - 1)
    let error_end = 100*(at_finish/reference - 1)
    if abs(error_start) gt abs(worst_start)
      let worst_start = error_start
    end
    if abs(error_end) gt abs(worst_end)
      let worst_end = error_end
    end
    if $trial eq 6
      if abs(error_start) gt abs(worst_code0)
        let worst_code0 = error_start
      end
    end
  end
end
let tune_settle_pct = worst_start
if abs(worst_end) gt abs(worst_start)
  let tune_settle_pct = worst_end
end
echo "tune_settle_start_pct = $&worst_start"
echo "tune_settle_end_pct = $&worst_end"
echo "tune_settle_code0_pct = $&worst_code0"
echo "tune_settle_pct = $&tune_settle_pct"
.endc
.end
