* SAR search for the code that cancels vos_mv, on operating points with the servo holding the integrator
* The servo voltage has the sign of the residual input offset. Search vectors
* live in the const plot so that each operating point can be dropped.
setplot const
let code = 0
let bit = 5
while bit >= 0
  let trial = code + 2^bit
  let level0 = vdd_level * (floor(trial / 1) - 2 * floor(trial / 2))
  let level1 = vdd_level * (floor(trial / 2) - 2 * floor(trial / 4))
  let level2 = vdd_level * (floor(trial / 4) - 2 * floor(trial / 8))
  let level3 = vdd_level * (floor(trial / 8) - 2 * floor(trial / 16))
  let level4 = vdd_level * (floor(trial / 16) - 2 * floor(trial / 32))
  let level5 = vdd_level * (floor(trial / 32) - 2 * floor(trial / 64))
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcode4 dc = $&level4
  alter vcode5 dc = $&level5
  op
  if v(servo) > 0
    let const.code = const.trial
  end
  destroy
  setplot const
  let bit = bit - 1
end
let level0 = vdd_level * (floor(code / 1) - 2 * floor(code / 2))
let level1 = vdd_level * (floor(code / 2) - 2 * floor(code / 4))
let level2 = vdd_level * (floor(code / 4) - 2 * floor(code / 8))
let level3 = vdd_level * (floor(code / 8) - 2 * floor(code / 16))
let level4 = vdd_level * (floor(code / 16) - 2 * floor(code / 32))
let level5 = vdd_level * (floor(code / 32) - 2 * floor(code / 64))
alter vcode0 dc = $&level0
alter vcode1 dc = $&level1
alter vcode2 dc = $&level2
alter vcode3 dc = $&level3
alter vcode4 dc = $&level4
alter vcode5 dc = $&level5
echo "trim_code = $&code"
