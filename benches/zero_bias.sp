KHUDEL zero_bias: all 64 codes with +1 mV and with -1 mV of DC on the input, S21 and S12 of each
.include ../circuits/ttd_all.spice

.csparam vddc={vdd}

* WHOLE LINE BETWEEN 50 OHM PORTS, as the states bench holds it
.include line_sp.inc

.control
set wr_singlescale
set wr_vecnames
let input_dc = 1m
foreach polarity plus minus
  alter vp1 dc = input_dc
  let code = 0
  while code < 64
    let b0 = code % 2
    let b1 = floor(code / 2) % 2
    let b2 = floor(code / 4) % 2
    let b3 = floor(code / 8) % 2
    let b4 = floor(code / 16) % 2
    let b5 = floor(code / 32) % 2
    alter vd0 dc = b0 * vddc
    alter vd1 dc = b1 * vddc
    alter vd2 dc = b2 * vddc
    alter vd3 dc = b3 * vddc
    alter vd4 dc = b4 * vddc
    alter vd5 dc = b5 * vddc
    sp lin 83 1.975g 4.025g
    if code < 10
      set fname = sp_{$polarity}_0{$&code}.dat
    else
      set fname = sp_{$polarity}_{$&code}.dat
    end
    wrdata $fname s_1_1 s_2_1 s_1_2 s_2_2
    destroy all
    let code = code + 1
  end
  let input_dc = -1m
end
.endc
.end
