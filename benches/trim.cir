* Production trim search
.include macro.inc
.include drivers.inc

* power-up at the trim condition, test mode
* The runner sets trim_vdd, and sets trim_here to keep the run's own temperature.
vsa vdda_s 0 dc 0 pwl(0 0 10u {trim_vdd})
vsc vddc_s 0 dc 0 pwl(0 0 10u 1.085)
vtmsel tmsel 0 dc 1

* code staircase
* Code k is applied from 50 us + k us, each bit a pulse train with 10 ns edges. The reference and the
* bias-good delay have settled by 50 us.
vbit0 bit0 0 dc 0 pulse(0 1 51u 10n 10n 0.99u 2u)
vbit1 bit1 0 dc 0 pulse(0 1 52u 10n 10n 1.99u 4u)
vbit2 bit2 0 dc 0 pulse(0 1 54u 10n 10n 3.99u 8u)
vbit3 bit3 0 dc 0 pulse(0 1 58u 10n 10n 7.99u 16u)
vbit4 bit4 0 dc 0 pulse(0 1 66u 10n 10n 15.99u 32u)

.control
set num_threads=1
if $?trim_here
  echo "trim: search at the run's own temperature and supply"
else
  option temp=27
end
save v(rst_n) v(half)
tran 5n 82u 0 200n uic

* keep the highest code whose falling trip is at or below 1.085 V
* The rail is read at the end of each code's microsecond. Reset released means the code's falling trip
* lies below the forced rail.
set trim_code = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let t_read = 50.9u + $code * 1u
  meas tran level find v(rst_n) at=$&t_read
  meas tran limit find v(half) at=$&t_read
  if level > limit
    set trim_code = $code
  end
end
if $trim_code < 0
  echo "trim: every code trips above 1.085 V, code 0 is kept"
  set trim_code = 0
end
echo "trim: code $trim_code"
echo ".param trimcode = $trim_code" > trim_code.inc
.endc
