* ota1 for the model: gain against differential output out to the clip, and offset, in both chop states

.include $ROOT/ip/bias.spice
.include $ROOT/ip/tgate.spice
.include $ROOT/ip/tgate_lvt.spice

.include $ROOT/tb/ota1_core.inc

.control
set num_threads=1
save outp outn offn


* Each level is reached from its neighbour. Past the swing the servo's clamp stops the output short
* of the target, so the level reached is read from the operating point, not taken from the target.
* The two chop states give the same curve within a few tenths of a dB, so the crossed state is read
* for its offset alone.
echo "level gain input" > model_ota1.txt
foreach target 0 0.3 0.6 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.8 0 -0.3 -0.6 -0.8 -0.9 -1.0 -1.1 -1.2 -1.3 -1.4 -1.5 -1.6 -1.8
  alter vtarget dc = $target
  op
  let tmp_level = v(outp) - v(outn)
  let tmp_input = v(offn)
  set level = "$&tmp_level"
  set input = "$&tmp_input"
  ac lin 1 1 1
  let tmp_gain = abs(v(outp) - v(outn))
  echo "$level $&tmp_gain $input" >> model_ota1.txt
end

* offset at zero output in each chop state
alter vtarget dc = 0
op
let tmp_straight = v(offn)
echo "offset_straight_v = $&tmp_straight"
alter vchop dc = 1
op
let tmp_crossed = v(offn)
echo "offset_crossed_v = $&tmp_crossed"
.endc
.end
