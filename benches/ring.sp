* Lyncet ring: tuning range, top of the lock range and an opened band bit

* Corner; signoff sets vdd and the temperature
.param vdd=1.8
.csparam supply={vdd}

* Models and cells for a run by hand; signoff drops these lines and supplies its own. Point SPICE_USERINIT_DIR
* at a signoff run's spice folder for such a run, because without that .spiceinit's compatibility mode the ring
* runs 2 to 4 % off. The runs are written to the current folder.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt ring VDD VSS VI VP BAND3 BAND2 BAND1 BAND0 IRING OUTP OUTN
.include ../build/xschem/ring.spice
.ends
.subckt clkbuf VDD VSS OUTP OUTN DIVCK CLKOUT
.include ../build/xschem/clkbuf.spice
.ends
.subckt bias VDD VSS EN IRING IPU IIU VMID
.include ../build/xschem/bias.spice
.ends

* Ring with its bias, band drivers and loop loads
.include ring_circuit.spice

.control
set num_threads=1
let level = supply

* Every band at VI 0.45, 0.85 and 1.25 V, from the slowest band up. Each run is read over seven periods after
* 10 ns, so its stop comes from a run already made: the first stops at 60 ns, a band's first level at its slower
* neighbour's period times 1.1, and every later level at the last period, since VI raises the frequency.
let skip = 10n
let stop = 60n
let period = 0
let band_period = 0
let top_period = 0
let band = 15
while band > -1
  let bit0 = level * (band % 2)
  let bit1 = level * (floor(band / 2) % 2)
  let bit2 = level * (floor(band / 4) % 2)
  let bit3 = level * (floor(band / 8) % 2)
  alter @vband0[pwl] = [ 0 $&bit0 1u $&bit0 ]
  alter @vband1[pwl] = [ 0 $&bit1 1u $&bit1 ]
  alter @vband2[pwl] = [ 0 $&bit2 1u $&bit2 ]
  alter @vband3[pwl] = [ 0 $&bit3 1u $&bit3 ]

  * about 60 points a cycle
  let step = 13p + 1.2p * band
  let index = 0
  foreach vi_level 0.45 0.85 1.25
    alter vvi dc = $vi_level
    tran $&step $&stop 0 $&step
    let ring_current = -i(vring_supply)
    let clkbuf_current = -i(vclkbuf_supply)
    wrdata run_{$&band}_{$&index} v(outp) v(outn) v(clkout) ring_current clkbuf_current v(vi) v(band3) v(band2) v(band1) v(band0)

    * window period, which sets the next stop
    let difference = v(outp) - v(outn)
    meas tran window_span trig difference val=0 td=$&skip rise=1 targ difference val=0 td=$&skip rise=8
    let period = window_span / 7
    if index = 0
      let band_period = period
    end
    if band = 0 & index = 1
      let top_period = period
    end
    let stop = skip + 8 * period
    echo finished band $&band at VI $vi_level V
    let index = index + 1
  end
  let stop = skip + 8 * 1.1 * band_period
  let band = band - 1
end

* Band 0 at VI 1.2 V, the top of the lock range, bounded by band 0's period at 0.85 V
alter @vband0[pwl] = [ 0 0 1u 0 ]
alter @vband1[pwl] = [ 0 0 1u 0 ]
alter @vband2[pwl] = [ 0 0 1u 0 ]
alter @vband3[pwl] = [ 0 0 1u 0 ]
alter vvi dc = 1.2
let stop = skip + 8 * top_period
tran 13p $&stop 0 13p
let ring_current = -i(vring_supply)
let clkbuf_current = -i(vclkbuf_supply)
wrdata run_top v(outp) v(outn) v(clkout) ring_current clkbuf_current v(vi) v(band3) v(band2) v(band1) v(band0)
echo finished the top of the lock range

* Band 8 to band 0 at 20 ns, bit 3 opened through its buffer, then 400 ns in band 0 at VI 1.2 V.
* A 15 ps step keeps 50 points a cycle at the fastest corner.
alter @vband3[pwl] = [ 0 $&level 20n $&level 20.1n 0 ]
tran 15p 420n 0 15p
wrdata open_bit v(outp) v(outn) v(vi) v(band3) v(band2) v(band1) v(band0)
echo finished the opened band bit
.endc

.end
