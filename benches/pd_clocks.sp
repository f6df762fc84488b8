vetsample_pd clock generator bench, both channels' switch loads

.param release=420n

vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 {release} 0 {release+1n} {vdd} 1280n {vdd} 1281n 0)
ren en_source en 1k

xdut vdd 0 clk en phi1 phi1_b phi2 phi2_b vetsample_clocks_pd

* switch loads, stage 1 and stage 2 of each channel
vtrack1 track1 0 1.0
vtrack2 track2 0 0.4
xtg1n_p track1 phi1 track1 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xtg1p_p track1 phi1_b track1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtg1n_n track1 phi1 track1 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xtg1p_n track1 phi1_b track1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtg2n_p track2 phi2 track2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg2p_p track2 phi2_b track2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtg2n_n track2 phi2 track2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg2p_n track2 phi2_b track2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* routes of vetsample_pd
* taken from `signoff extract signoff/vetsample_pd.toml vetsample_pd` less the same nets in the
* extraction of the clock generator alone, which the dut already carries. the switch gates are
* devices there and here. couplings under 1 fF are added to ground. the phase and its complement
* run side by side to both channels, so their couplings are kept between the nets.
* the phases inside the extracted vetsample_pd take about 65 s per simulated us at this step,
* about six minutes a corner for this deck, and read within 10 ps of it at tt and ss_hot.
cphi1 phi1 0 21.9f
cphi1_b phi1_b 0 9.3f
cphi2 phi2 0 14.3f
cphi2_b phi2_b 0 21.1f
cphi1_pair phi1 phi1_b 14.9f
cphi2_pair phi2 phi2_b 26.1f
cphi1_b_phi2 phi1_b phi2 13.2f

.control
save v(vdd) v(clk) v(en) v(phi1) v(phi1_b) v(phi2) v(phi2_b) v(xdut.clk_b_gated) i(vsupply)
* results kept across runs
let failures = 0
let overlap_release = 0
let gap_release = 1
let main_gap_min = 0
let main_gap_max = 0
let main_overlap = 0
let main_skew = 0
let main_sample = 0
let pd_high = 0
let pd_input = 0
let pd_current = 0
let power = 0

* the first run releases en at 420 ns, drops it again at 1280 ns during phi1 and carries
* every figure. the others release en at the listed points of a clock period (clk starts
* rising at 200 ns) and judge only overlap and gap. a missing edge or a measure that finds
* nothing is counted as a failure and ends the bench with an error.
foreach start_ns 420 200 210 225 245 250 255 275 295
  let release = $start_ns * 1e-9
  alterparam release = $&release
  reset
  if release > 400e-9
    let edges = 8
    tran 20p 1400n
  else
    let edges = 2
    tran 20p 520n
  end
  let half = v(vdd)[0] / 2

  * overlap over the whole run
  let lower = (v(phi1) + v(phi2) - abs(v(phi1) - v(phi2))) / 2
  let overlap = vecmax(lower)

  * phi1 falls, phi2 rises
  let gap_min = 1
  let gap_max = 0
  let skew_max = 0
  let sample_max = 0
  let after = release
  let edge = 0
  while edge < edges
    let fall1 = -1
    let rise2 = -1
    let clk_rise = -1
    let fall1_b = -1
    let rise2_b = -1
    meas tran fall1 when v(phi1)=half fall=1 td=after > /dev/null
    let lookback = fall1 - 20e-9
    let near = fall1 - 5e-9
    meas tran rise2 when v(phi2)=half rise=1 td=lookback > /dev/null
    meas tran clk_rise when v(clk)=half rise=1 td=lookback > /dev/null
    meas tran fall1_b when v(phi1_b)=half rise=1 td=near > /dev/null
    let near = rise2 - 5e-9
    meas tran rise2_b when v(phi2_b)=half fall=1 td=near > /dev/null
    if fall1 < 0 or rise2 < 0 or clk_rise < 0 or fall1_b < 0 or rise2_b < 0
      echo "pd clocks bench: missing edge near phi1 fall $&edge, release $start_ns ns"
      let failures = failures + 1
      break
    end
    let gap = rise2 - fall1
    if gap < gap_min
      let gap_min = gap
    end
    if gap > gap_max
      let gap_max = gap
    end
    let skew = abs(fall1_b - fall1)
    if skew > skew_max
      let skew_max = skew
    end
    let skew = abs(rise2_b - rise2)
    if skew > skew_max
      let skew_max = skew
    end
    let sample = fall1 - clk_rise
    if sample > sample_max
      let sample_max = sample
    end
    let after = fall1 + 10e-9
    let edge = edge + 1
  end

  * phi2 falls, phi1 rises
  let after = release
  let edge = 0
  while edge < edges
    let fall2 = -1
    let rise1 = -1
    let fall2_b = -1
    let rise1_b = -1
    meas tran fall2 when v(phi2)=half fall=1 td=after > /dev/null
    let lookback = fall2 - 20e-9
    let near = fall2 - 5e-9
    meas tran rise1 when v(phi1)=half rise=1 td=lookback > /dev/null
    meas tran fall2_b when v(phi2_b)=half rise=1 td=near > /dev/null
    let near = rise1 - 5e-9
    meas tran rise1_b when v(phi1_b)=half fall=1 td=near > /dev/null
    if fall2 < 0 or rise1 < 0 or fall2_b < 0 or rise1_b < 0
      echo "pd clocks bench: missing edge near phi2 fall $&edge, release $start_ns ns"
      let failures = failures + 1
      break
    end
    let gap = rise1 - fall2
    if gap < gap_min
      let gap_min = gap
    end
    if gap > gap_max
      let gap_max = gap
    end
    let skew = abs(fall2_b - fall2)
    if skew > skew_max
      let skew_max = skew
    end
    let skew = abs(rise1_b - rise1)
    if skew > skew_max
      let skew_max = skew
    end
    let after = fall2 + 10e-9
    let edge = edge + 1
  end

  if release > 400e-9
    * power-down before release and after the drop of en, with clk running
    let pd_phi1 = -1
    let pd_phi2 = -1
    let pd_after1 = -1
    let pd_after2 = -1
    let pd_input = -1
    meas tran pd_phi1 max v(phi1) from=0 to=release > /dev/null
    meas tran pd_phi2 max v(phi2) from=0 to=release > /dev/null
    meas tran pd_after1 max v(phi1) from=1290e-9 to=1400e-9 > /dev/null
    meas tran pd_after2 max v(phi2) from=1290e-9 to=1400e-9 > /dev/null
    meas tran pd_input max v(xdut.clk_b_gated) from=0 to=release > /dev/null
    if pd_phi1 < 0 or pd_phi2 < 0 or pd_after1 < 0 or pd_after2 < 0 or pd_input < 0
      echo "pd clocks bench: power-down maximum failed"
      let failures = failures + 1
    end
    let pd_high = pd_phi1
    if pd_phi2 > pd_high
      let pd_high = pd_phi2
    end
    if pd_after1 > pd_high
      let pd_high = pd_after1
    end
    if pd_after2 > pd_high
      let pd_high = pd_after2
    end

    * idle current over three cycles, power over six cycles with en high
    let idle_current = 1
    let supply_current = 1
    meas tran idle_current avg i(vsupply) from=100e-9 to=400e-9 > /dev/null
    meas tran supply_current avg i(vsupply) from=600e-9 to=1200e-9 > /dev/null
    if idle_current > 0.5 or supply_current > 0.5
      echo "pd clocks bench: supply average failed"
      let failures = failures + 1
    end
    let main_gap_min = gap_min
    let main_gap_max = gap_max
    let main_overlap = overlap
    let main_skew = skew_max
    let main_sample = sample_max
    let pd_current = -idle_current
    let power = -supply_current * 2 * half
  else
    if overlap > overlap_release
      let overlap_release = overlap
    end
    if gap_min < gap_release
      let gap_release = gap_min
    end
  end
  destroy all
end

* figures
if failures > 0
  echo "pd clocks bench: $&failures measurement groups failed"
  quit 1
end

let gap_min_ns = main_gap_min * 1e9
let gap_max_ns = main_gap_max * 1e9
let skew_max_ns = main_skew * 1e9
let sample_delay_ns = main_sample * 1e9
let pd_current_na = pd_current * 1e9
let power_uw = power * 1e6
let gap_release_min_ns = gap_release * 1e9
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "overlap_max_v = $&main_overlap"
echo "skew_max_ns = $&skew_max_ns"
echo "pd_high_max_v = $&pd_high"
echo "pd_input_max_v = $&pd_input"
echo "pd_current_na = $&pd_current_na"
echo "sample_delay_ns = $&sample_delay_ns"
echo "power_uw = $&power_uw"
echo "overlap_release_max_v = $&overlap_release"
echo "gap_release_min_ns = $&gap_release_min_ns"
.endc

.end
