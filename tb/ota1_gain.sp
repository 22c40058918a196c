* ota1 core testbench: DC gain against differential output in both chop states

.include $ROOT/ip/bias.spice
.include $ROOT/ip/tgate.spice
.include $ROOT/ip/tgate_lvt.spice

.include $ROOT/tb/ota1_core.inc

.control
set num_threads=1
save outp outn
let gain_db = 1e3

* gain at nine output levels across +-0.4 V, in each chop state, each level from its neighbour
foreach crossed 0 1
  alter vchop dc = $crossed
  foreach level 0 0.1 0.2 0.3 0.4 0 -0.1 -0.2 -0.3 -0.4
    alter vtarget dc = $level
    ac lin 1 1 1
    let tmp_gain = db(abs(v(outp) - v(outn)))
    echo "gain_db_chop$crossed = $&tmp_gain at $level V"
    if tmp_gain lt gain_db
      let gain_db = tmp_gain
    end
  end
end

echo "gain_db = $&gain_db"
.endc
.end
