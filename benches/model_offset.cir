* Model parameters of the reference and comparator offset
* The runner sets passes to 1 for the run's corner alone, or to 2 for the trim condition as well.
.include model_path.inc

.control
set num_threads=1

* vref and the comparator's switching point, at the run's corner and then at the trim condition
* A reset restores the temperature of the run's header, so the trim pass sets 27 C after each one.
let pass_count = @vpasses[dc]
set pass_limit = $&pass_count
set condition = run
foreach pass 1 2
  if $pass > $pass_limit
    break
  end
  if $pass = 2
    set condition = trim
    alterparam supply = 3.3
    reset
    option temp=27
  end
  op
  let vref_v = v(vref)
  if vref_v < 0.5
    echo "model: vref is $&vref_v V at the operating point, so the reference did not start"
    quit 1
  end
  set vref_value = $&vref_v
  alterparam center = $vref_value
  reset
  if $pass = 2
    option temp=27
  end
  let low_end = vref_v - 0.03
  let high_end = vref_v + 0.03
  dc vtap $&low_end $&high_end 50u
  let half_rail = v(vdda)[0] / 2
  meas dc switch_v when v(low)=half_rail cross=1
  let offset_v = switch_v - $vref_value
  echo "model: $condition vref $vref_value"
  echo "model: $condition offset $&offset_v"
end
.endc
