* betaref model data: VREF and supply current over temperature, supply and trim code, and the output resistance
.param vdd=3.3

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Iout 0 VREF 0
Xdut VDD VSS VREF trim3 trim2 trim1 trim0 betaref

.include model_nodeset.spice

.include ../designs/betaref/trim_rule.ctl

* Each line "model_dc T VDD CODE VREF IDD" of model_dc.txt is one operating point, and
* "model_push T VDD CODE VREF" the same point with 1 nA pushed into VREF, for the output resistance.
* Every code is run at 27 C, where an operating point takes a fraction of a second; elsewhere each
* one needs gmin stepping (about 5 s), so five codes span the quadratic that VREF follows in the code.
* The rows go to a file of their own, because ngspice's notes on stderr can split a line of stdout.
* The supply is changed with reset, so that the running state above follows it; with alter alone,
* ff at 100 C and 2.7 V settled at VREF = 0.13 V.
.control
echo "* betaref model data" > model_dc.txt
set codes_27 = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set codes_other = ( 0 4 8 12 15 $&trim_typical )
foreach supply 3.3 2.7 3.0 3.6
  alterparam vdd = $supply
  reset
  foreach temperature 27 -40 -20 0 50 75 100 125
    option temp = $temperature
    if $supply = 3.3
      if $temperature = 27
        set codes = ( $codes_27 $&trim_typical )
      else
        set codes = ( $codes_other )
      end
    else
      set codes = ( $&trim_typical )
    end
    foreach code $codes
      let level = $supply * (floor($code / 8) - 2 * floor($code / 16))
      alter vtrim3 dc = $&level
      let level = $supply * (floor($code / 4) - 2 * floor($code / 8))
      alter vtrim2 dc = $&level
      let level = $supply * (floor($code / 2) - 2 * floor($code / 4))
      alter vtrim1 dc = $&level
      let level = $supply * ($code - 2 * floor($code / 2))
      alter vtrim0 dc = $&level
      op
      let vref_now = v(vref)
      let idd_now = abs(i(vdd)) * 1e6
      echo model_dc $temperature $supply $code $&vref_now $&idd_now >> model_dc.txt
      destroy all
    end

    * output resistance at the typical code, with the trim still set to it
    if $supply = 3.3
      alter iout dc = 1n
      op
      let vref_now = v(vref)
      echo model_push $temperature $supply $&trim_typical $&vref_now >> model_dc.txt
      destroy all
      alter iout dc = 0
    end
  end
end
.endc
.end
