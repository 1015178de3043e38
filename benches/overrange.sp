semitone-vfc over-range, fast range, from the top of the span to vdd
.include $ROOT/benches/fixture.spice

.control
set wr_singlescale
set wr_vecnames
save v(fout)

* 50 mV steps of the input, each from the clamped state, until the next one passes vdd
let supply = @vdd[dc]
let step = 0
while step < 40
  let share = 1 + 0.1 * step
  alterparam share = $&share
  reset
  if @vsource[dc] > supply + 1e-3
    break
  end
  tran 20p 120n
  wrdata over_{$&step}.data v(fout)
  let step = step + 1
end
.endc
.end
