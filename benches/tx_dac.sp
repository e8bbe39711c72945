tx_dac bench, bias and modulation DAC steps at 0.7 V
.include spice/tx_bias.sp
.include spice/tx_dac.sp
.param vdd=1.8

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
* The slice's reference is a PMOS copy, so it gives out as iref nears vdd.
biref vdd iref i=50u*min(1, max(0, (v(vdd) - v(iref))/0.3))
xref iref vbn vdd 0 tx_bias

* CODES
* Each code source steps an integer, and each bit is its binary digit at vdd. Half an LSB is added ahead of
* floor() so that the integer steps never land on an edge.
vbias_code bias_code 0 30
vmod_code mod_code 0 70
bbias6 bias6 0 v={vdd}*(floor((v(bias_code)+0.5)/64) - 2*floor((v(bias_code)+0.5)/128))
bbias5 bias5 0 v={vdd}*(floor((v(bias_code)+0.5)/32) - 2*floor((v(bias_code)+0.5)/64))
bbias4 bias4 0 v={vdd}*(floor((v(bias_code)+0.5)/16) - 2*floor((v(bias_code)+0.5)/32))
bbias3 bias3 0 v={vdd}*(floor((v(bias_code)+0.5)/8) - 2*floor((v(bias_code)+0.5)/16))
bbias2 bias2 0 v={vdd}*(floor((v(bias_code)+0.5)/4) - 2*floor((v(bias_code)+0.5)/8))
bbias1 bias1 0 v={vdd}*(floor((v(bias_code)+0.5)/2) - 2*floor((v(bias_code)+0.5)/4))
bbias0 bias0 0 v={vdd}*(floor(v(bias_code)+0.5) - 2*floor((v(bias_code)+0.5)/2))
bmod6 mod6 0 v={vdd}*(floor((v(mod_code)+0.5)/64) - 2*floor((v(mod_code)+0.5)/128))
bmod5 mod5 0 v={vdd}*(floor((v(mod_code)+0.5)/32) - 2*floor((v(mod_code)+0.5)/64))
bmod4 mod4 0 v={vdd}*(floor((v(mod_code)+0.5)/16) - 2*floor((v(mod_code)+0.5)/32))
bmod3 mod3 0 v={vdd}*(floor((v(mod_code)+0.5)/8) - 2*floor((v(mod_code)+0.5)/16))
bmod2 mod2 0 v={vdd}*(floor((v(mod_code)+0.5)/4) - 2*floor((v(mod_code)+0.5)/8))
bmod1 mod1 0 v={vdd}*(floor((v(mod_code)+0.5)/2) - 2*floor((v(mod_code)+0.5)/4))
bmod0 mod0 0 v={vdd}*(floor(v(mod_code)+0.5) - 2*floor((v(mod_code)+0.5)/2))

* DACS AT 0.7 V
vhold_bias hold_bias 0 0.7
vhold_mod hold_mod 0 0.7
xbias bias6 bias5 bias4 bias3 bias2 bias1 bias0 hold_bias vbn vdd 0 tx_dac
xmod mod6 mod5 mod4 mod3 mod2 mod1 mod0 hold_mod vbn vdd 0 tx_dac


.options itl1=500 itl2=500

.control
set num_threads=1
set backward = 0
set inl = 0
set error_pct = 0

* STEPS AT 0.7 V
* Each DAC steps its 128 codes with the other at its nominal code (bias 30, modulation 70).
foreach dac bias mod
  dc v{$dac}_code 0 127 1
  let current = -i(vhold_{$dac})
  if length(current) < 128
    echo "tx_dac: the $dac sweep stopped short of code 127"
    quit 1
  end
  let code = v({$dac}_code)
  let step = current[1,127] - current[0,126]
  let own = length(step)*mean(step lt 0)
  let count = $backward + own
  set backward = "$&count"
  let lsb = (current[127] - current[0])/127
  let line = current[0] + lsb*code
  let worst = vecmax(abs(current - line))/lsb
  if worst > $inl
    set inl = "$&worst"
  end
  let error = vecmax(abs(current[1,127]/(1e-4*code[1,127]) - 1))*100
  if error > $error_pct
    set error_pct = "$&error"
  end
  let full_scale = current[127]*1e3
  echo "{$dac}_full_scale_ma = $&full_scale"
  echo "{$dac}_inl_lsb = $&worst"
  echo "{$dac}_backward_steps = $&own"
end

* FIGURES
echo "backward_steps = $backward"
echo "inl_lsb = $inl"
echo "code_error_pct = $error_pct"
.endc
.end
