Clock generator and element drivers
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../circuits/clkgen.spice
.include ../circuits/drivers.spice

.param tclk=354.308n

* Feed the supplies and the clock
* The clock generator has its own source so that its current is read apart from the drivers.
Vdd vdd 0 {vdd}
Vddclk vddclk 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_source clk 50

* Hold reset for four cycles and release it a quarter period into a charge phase
Vrst rst_n 0 pwl(0 0 {4.25*tclk} 0 {4.25*tclk+1n} {vdd})

* Generate the phases and the chopper lines
Xclk vddclk 0 clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db cke ch1 ch1b ch2 ch2b clkgen

* Drive the element lines
Xdrv vdd 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 p1d p1db
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 ep8 ep9 ep10 ep11 ep12 ep13 ep14
+ epb0 epb1 epb2 epb3 epb4 epb5 epb6 epb7 epb8 epb9 epb10 epb11 epb12 epb13 epb14
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 drivers

* Load the phase lines with the array gates and wiring
Cp1 p1 0 0.3p
Cp1b p1b 0 0.3p
Cp2 p2 0 0.3p
Cp2b p2b 0 0.3p
Cp2d p2d 0 1p
Cp2db p2db 0 1p
Cp1d p1d 0 0.2p
Cp1db p1db 0 0.2p
Ccke cke 0 20f

* Load the chopper lines with the op-amp's chopper gates and wiring
Cch1 ch1 0 0.3p
Cch1b ch1b 0 0.3p
Cch2 ch2 0 0.3p
Cch2b ch2b 0 0.3p

* Load each element line with two switch gates and wiring
Cep0 ep0 0 60f
Cep1 ep1 0 60f
Cep2 ep2 0 60f
Cep3 ep3 0 60f
Cep4 ep4 0 60f
Cep5 ep5 0 60f
Cep6 ep6 0 60f
Cep7 ep7 0 60f
Cep8 ep8 0 60f
Cep9 ep9 0 60f
Cep10 ep10 0 60f
Cep11 ep11 0 60f
Cep12 ep12 0 60f
Cep13 ep13 0 60f
Cep14 ep14 0 60f
Cepb0 epb0 0 60f
Cepb1 epb1 0 60f
Cepb2 epb2 0 60f
Cepb3 epb3 0 60f
Cepb4 epb4 0 60f
Cepb5 epb5 0 60f
Cepb6 epb6 0 60f
Cepb7 epb7 0 60f
Cepb8 epb8 0 60f
Cepb9 epb9 0 60f
Cepb10 epb10 0 60f
Cepb11 epb11 0 60f
Cepb12 epb12 0 60f
Cepb13 epb13 0 60f
Cepb14 epb14 0 60f
Cen0 en0 0 60f
Cen1 en1 0 60f
Cen2 en2 0 60f
Cen3 en3 0 60f
Cen4 en4 0 60f
Cen5 en5 0 60f
Cen6 en6 0 60f
Cen7 en7 0 60f
Cen8 en8 0 60f
Cen9 en9 0 60f
Cen10 en10 0 60f
Cen11 en11 0 60f
Cen12 en12 0 60f
Cen13 en13 0 60f
Cen14 en14 0 60f
Cenb0 enb0 0 60f
Cenb1 enb1 0 60f
Cenb2 enb2 0 60f
Cenb3 enb3 0 60f
Cenb4 enb4 0 60f
Cenb5 enb5 0 60f
Cenb6 enb6 0 60f
Cenb7 enb7 0 60f
Cenb8 enb8 0 60f
Cenb9 enb9 0 60f
Cenb10 enb10 0 60f
Cenb11 enb11 0 60f
Cenb12 enb12 0 60f
Cenb13 enb13 0 60f
Cenb14 enb14 0 60f

* Switch the select bits 60 ns into the transfer phase, while P1D is low
.param tsel={tclk/2+60n}
Vsel0 sel0 0 pulse(0 {vdd} {tsel} 1n 1n {tclk-1n} {2*tclk})
Vsel1 sel1 0 pulse(0 {vdd} {tsel+tclk} 1n 1n {tclk-1n} {2*tclk})
Vsel2 sel2 0 pulse(0 {vdd} {tsel} 1n 1n {tclk-1n} {2*tclk})
Vsel3 sel3 0 pulse(0 {vdd} {tsel+tclk} 1n 1n {tclk-1n} {2*tclk})
Vsel4 sel4 0 pulse(0 {vdd} {tsel} 1n 1n {tclk-1n} {2*tclk})
Vsel5 sel5 0 pulse(0 {vdd} {tsel+tclk} 1n 1n {2*tclk-1n} {4*tclk})
Vsel6 sel6 0 pulse(0 {vdd} {tsel+2*tclk} 1n 1n {2*tclk-1n} {4*tclk})
Vsel7 sel7 0 pulse(0 {vdd} {tsel+3*tclk} 1n 1n {2*tclk-1n} {4*tclk})
Vsel8 sel8 0 pulse(0 {vdd} {tsel} 1n 1n {2*tclk-1n} {4*tclk})
Vsel9 sel9 0 pulse(0 {vdd} {tsel+tclk} 1n 1n {2*tclk-1n} {4*tclk})
Vsel10 sel10 0 pulse(0 {vdd} {tsel+tclk} 1n 1n {3*tclk-1n} {6*tclk})
Vsel11 sel11 0 pulse(0 {vdd} {tsel+2*tclk} 1n 1n {3*tclk-1n} {6*tclk})
Vsel12 sel12 0 pulse(0 {vdd} {tsel} 1n 1n {3*tclk-1n} {6*tclk})
Vsel13 sel13 0 pulse(0 {vdd} {tsel+tclk} 1n 1n {tclk-1n} {3*tclk})
Vsel14 sel14 0 pulse(0 {vdd} {tsel+2*tclk} 1n 1n {tclk-1n} {3*tclk})

.control
set num_threads=1
save vdd vdd#branch vddclk#branch clk p1 p1b p1d p1db p2 p2b p2d p2db cke ep0 epb0 en1 enb1
+ ch1 ch1b ch2 ch2b
echo "running the transient over four cycles of reset and seven after it"
tran 50p 4.15u

* Take the thresholds from the supply
echo "measuring edges, skews and supply current"
meas tran supply avg v(vdd) from=10n to=20n > /dev/null
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply

* Pick the cycle in which CLK falls at five periods
let period = 354.308e-9
let tfall = 5*period
let trise = 5.5*period
let start = 5*period
let stop = 11*period
let failed = 0

* Time the half-supply crossings after CLK falls
foreach node p2 p2b p2d p2db p1 p1b p1d p1db ep0 epb0 en1 enb1
  let f_$node = -1
  meas tran f_$node when v($node)=$&half cross=1 from=$&tfall > /dev/null
  if f_$node < 0
    let failed = failed + 1
  end
end

* Time the half-supply crossings after CLK rises
foreach node p1 p1b p1d p1db p2 p2b p2d p2db ep0 epb0 en1 enb1
  let r_$node = -1
  meas tran r_$node when v($node)=$&half cross=1 from=$&trise > /dev/null
  if r_$node < 0
    let failed = failed + 1
  end
end

* Derive the windows
let p1d_after_p1 = (r_p1d - r_p1)*1e9
let p2_after_p1d = (r_p2 - r_p1d)*1e9
let p2d_rise_after_p2 = (r_p2d - r_p2)*1e9
let p2d_after_p2 = (f_p2d - f_p2)*1e9
let p1_after_p2d = (f_p1 - f_p2d)*1e9
let p1d_rise_after_p1 = (f_p1d - f_p1)*1e9

* Find the worst complement skew
let gaps = unitvec(12)
let gaps[0] = abs(f_p1 - f_p1b)
let gaps[1] = abs(f_p1d - f_p1db)
let gaps[2] = abs(f_p2 - f_p2b)
let gaps[3] = abs(f_p2d - f_p2db)
let gaps[4] = abs(f_ep0 - f_epb0)
let gaps[5] = abs(f_en1 - f_enb1)
let gaps[6] = abs(r_p1 - r_p1b)
let gaps[7] = abs(r_p1d - r_p1db)
let gaps[8] = abs(r_p2 - r_p2b)
let gaps[9] = abs(r_p2d - r_p2db)
let gaps[10] = abs(r_ep0 - r_epb0)
let gaps[11] = abs(r_en1 - r_enb1)
let skew = vecmax(gaps)*1e9

* Find the slowest 10 to 90 percent edge
let edge = 0
foreach node p2b p2db p1 p1d ep0 en1 p2 p2d p1b p1db cke epb0 enb1
  let up_$node = -1
  let down_$node = -1
end
foreach node p2b p2db p1 p1d ep0 en1
  meas tran up_$node trig v($node) val=$&low rise=1 td=$&tfall targ v($node) val=$&high rise=1 td=$&tfall > /dev/null
  meas tran down_$node trig v($node) val=$&high fall=1 td=$&trise targ v($node) val=$&low fall=1 td=$&trise > /dev/null
end
foreach node p2 p2d p1b p1db cke epb0 enb1
  meas tran down_$node trig v($node) val=$&high fall=1 td=$&tfall targ v($node) val=$&low fall=1 td=$&tfall > /dev/null
  meas tran up_$node trig v($node) val=$&low rise=1 td=$&trise targ v($node) val=$&high rise=1 td=$&trise > /dev/null
end
foreach node p2b p2db p1 p1d ep0 en1 p2 p2d p1b p1db cke epb0 enb1
  if up_$node < 0
    let failed = failed + 1
  end
  if down_$node < 0
    let failed = failed + 1
  end
  if up_$node*1e9 > edge
    let edge = up_$node*1e9
  end
  if down_$node*1e9 > edge
    let edge = down_$node*1e9
  end
end

* Check the chopper state in reset and after the first toggle
echo "measuring the chopper lines"
let release = 4.25*period
let first_state = 4.75*period
let reset_ch1 = -1
let reset_ch1b = 10
let reset_ch2 = 10
let reset_ch2b = -1
let first_ch2 = -1
meas tran reset_ch1 min v(ch1) from=0 to=$&release > /dev/null
meas tran reset_ch1b max v(ch1b) from=0 to=$&release > /dev/null
meas tran reset_ch2 max v(ch2) from=0 to=$&release > /dev/null
meas tran reset_ch2b min v(ch2b) from=0 to=$&release > /dev/null
meas tran first_ch2 find v(ch2) at=$&first_state > /dev/null
let reset_straight = 0
if reset_ch1 > high & reset_ch2b > high & reset_ch2 < low & reset_ch1b < low
  let reset_straight = 1
end
let first_crossed = 0
if first_ch2 > high
  let first_crossed = 1
end

* Time every toggle from the first after reset
* The toggle at an even cycle goes from CH1 to CH2, at an odd cycle back.
let settle = 0
let margin = 1
let gap_min = 1
let gap_max = 0
let clear_min = 1
let chop_skew = 0
let chop_edge = 0
let cycle = 4
while cycle <= 10
  if cycle/2 - floor(cycle/2) < 0.25
    set down = ch1
    set downb = ch1b
    set up = ch2
    set upb = ch2b
  else
    set down = ch2
    set downb = ch2b
    set up = ch1
    set upb = ch1b
  end
  let tfrom = cycle*period
  foreach edge t_clk t_p2 t_down t_down_low t_down_high t_up t_up_low t_up_high t_downb t_downb_low t_downb_high t_upb t_upb_low t_upb_high
    let $edge = -1
  end
  meas tran t_clk when v(clk)=$&half rise=1 from=$&tfrom > /dev/null
  meas tran t_p2 when v(p2)=$&low rise=1 from=$&tfrom > /dev/null
  meas tran t_down when v($down)=$&half fall=1 from=$&tfrom > /dev/null
  meas tran t_down_low when v($down)=$&low fall=1 from=$&tfrom > /dev/null
  meas tran t_down_high when v($down)=$&high fall=1 from=$&tfrom > /dev/null
  meas tran t_up when v($up)=$&half rise=1 from=$&tfrom > /dev/null
  meas tran t_up_low when v($up)=$&low rise=1 from=$&tfrom > /dev/null
  meas tran t_up_high when v($up)=$&high rise=1 from=$&tfrom > /dev/null
  meas tran t_downb when v($downb)=$&half rise=1 from=$&tfrom > /dev/null
  meas tran t_downb_low when v($downb)=$&low rise=1 from=$&tfrom > /dev/null
  meas tran t_downb_high when v($downb)=$&high rise=1 from=$&tfrom > /dev/null
  meas tran t_upb when v($upb)=$&half fall=1 from=$&tfrom > /dev/null
  meas tran t_upb_low when v($upb)=$&low fall=1 from=$&tfrom > /dev/null
  meas tran t_upb_high when v($upb)=$&high fall=1 from=$&tfrom > /dev/null
  foreach edge t_clk t_p2 t_down t_down_low t_down_high t_up t_up_low t_up_high t_downb t_downb_low t_downb_high t_upb t_upb_low t_upb_high
    if $edge < 0
      let failed = failed + 1
    end
  end

  * Take the last line to reach its rail, against P2 passing 10 percent
  let ends = unitvec(4)
  let ends[0] = t_down_low
  let ends[1] = t_up_high
  let ends[2] = t_downb_high
  let ends[3] = t_upb_low
  let done = vecmax(ends)
  if done - t_clk > settle
    let settle = done - t_clk
  end
  if t_p2 - done < margin
    let margin = t_p2 - done
  end

  * Take the gap at half supply and at the 10 percent level
  let gap = t_up - t_down
  if gap < gap_min
    let gap_min = gap
  end
  if gap > gap_max
    let gap_max = gap
  end
  if t_up_low - t_down_low < clear_min
    let clear_min = t_up_low - t_down_low
  end

  * Take the complement skew and the slowest edge
  let split = unitvec(2)
  let split[0] = abs(t_down - t_downb)
  let split[1] = abs(t_up - t_upb)
  if vecmax(split) > chop_skew
    let chop_skew = vecmax(split)
  end
  let edges = unitvec(4)
  let edges[0] = t_down_low - t_down_high
  let edges[1] = t_up_high - t_up_low
  let edges[2] = t_downb_high - t_downb_low
  let edges[3] = t_upb_low - t_upb_high
  if vecmax(edges) > chop_edge
    let chop_edge = vecmax(edges)
  end
  let cycle = cycle + 1
end
let chop_settle = settle*1e9
let chop_margin = margin*1e9
let chop_gap_min = gap_min*1e9
let chop_gap_max = gap_max*1e9
let chop_clear = clear_min*1e9
let chop_skew = chop_skew*1e9
let chop_edge = chop_edge*1e9

* Count the half-supply crossings of each line over six periods
let toggles_ch1 = 0
let toggles_ch2 = 0
let cycle = 5
while cycle < 11
  let tfrom = cycle*period
  let tto = tfrom + period
  foreach node ch1 ch2
    let first_$node = -1
    let second_$node = -1
    meas tran first_$node when v($node)=$&half cross=1 from=$&tfrom > /dev/null
    meas tran second_$node when v($node)=$&half cross=2 from=$&tfrom > /dev/null
    if first_$node < 0
      let failed = failed + 1
    end
    if second_$node < 0
      let failed = failed + 1
    end
    if first_$node < tto
      let toggles_$node = toggles_$node + 1
    end
    if second_$node < tto
      let toggles_$node = toggles_$node + 1
    end
  end
  let cycle = cycle + 1
end
let periods = 6

* Average the supply currents over six whole cycles after reset
let idd = 1
let idd_clk = 1
meas tran idd avg vdd#branch from=$&start to=$&stop > /dev/null
meas tran idd_clk avg vddclk#branch from=$&start to=$&stop > /dev/null
if idd > 0
  let failed = failed + 1
end
if idd_clk > 0
  let failed = failed + 1
end
let idd_ua = -(idd + idd_clk)*1e6
let clkgen_idd_ua = -idd_clk*1e6

* Report the figures
if failed > 0
  echo "error: $&failed measures failed, no figures"
  echo "measures_failed = $&failed"
else
  echo "p1d_after_p1_ns = $&p1d_after_p1"
  echo "p2_after_p1d_ns = $&p2_after_p1d"
  echo "p2d_after_p2_ns = $&p2d_after_p2"
  echo "p1_after_p2d_ns = $&p1_after_p2d"
  echo "p1d_rise_after_p1_ns = $&p1d_rise_after_p1"
  echo "p2d_rise_after_p2_ns = $&p2d_rise_after_p2"
  echo "skew_max_ns = $&skew"
  echo "edge_max_ns = $&edge"
  echo "chop_settle_ns = $&chop_settle"
  echo "chop_margin_ns = $&chop_margin"
  echo "chop_gap_min_ns = $&chop_gap_min"
  echo "chop_gap_max_ns = $&chop_gap_max"
  echo "chop_clear_min_ns = $&chop_clear"
  echo "chop_skew_ns = $&chop_skew"
  echo "chop_edge_ns = $&chop_edge"
  echo "chop_reset_straight = $&reset_straight"
  echo "chop_first_crossed = $&first_crossed"
  echo "chop_toggles_ch1 = $&toggles_ch1"
  echo "chop_toggles_ch2 = $&toggles_ch2"
  echo "chop_periods = $&periods"
  echo "idd_ua = $&idd_ua"
  echo "clkgen_idd_ua = $&clkgen_idd_ua"
  echo "measures_failed = $&failed"
end
.endc

.end
