// Real-number model of the sorrel-loop modulator, one clock cycle for each rising edge of clk.
// Each integrator moves its sampling capacitor's charge onto Cf against its OTA's static transfer (the input
// that the OTA needs for each output level, from the transistor benches), so the leak grows with the swing;
// it settles with a slew limit and one time constant, and stops where its OTA clips. ota1's offset and chopped
// flicker are multiplied by the chop sign that the clock generator makes, and the references droop through
// their 1 kOhm and 1 nF by the charge that the integrators draw each cycle. Noise comes from .noise as seeded
// Gaussian samples, so it is an estimate.

module sorrel_model (
    input  logic clk,
    input  real  vin,
    output logic bit_out,
    output real  y1,
    output real  y2
);

    localparam int TablePoints = 256;
    localparam int FlickerStages = 12;
    localparam int ChopLength = 64;

    // loop and circuit
    real period, g1, p1, g2, p2;
    real vrefp_source, vrefn_source, r_ref, c_ref, q_refp, q_refn;

    // OTA transfers: input needed for each output level, rising in level
    real ota1_level[TablePoints], ota1_input[TablePoints];
    real ota2_level[TablePoints], ota2_input[TablePoints];
    int  ota1_points, ota2_points;

    // settling of each integrator after a step of step1 or step2
    real tau1, slew1, avail1, step1;
    real tau2, slew2, avail2, step2;

    // ota1 offset and noise, input referred; the thermal and kT/C lines are variances per sample
    real offset_chopped, offset_unchopped;
    real flicker_chopped, flicker_unchopped;
    real thermal1, ktc1, ktc2;
    int  chop_sign[ChopLength];
    int  chop_length, chop_index;
    longint unsigned random_state;

    // state
    real vrefp, vrefn;
    real sum1_held;
    real chopped_stage[FlickerStages], unchopped_stage[FlickerStages];
    real stage_pole[FlickerStages], stage_chopped_deviation[FlickerStages];
    real stage_unchopped_deviation[FlickerStages];
    int  loaded;

    // parameter file
    function automatic void load(input string path);
        int    file, count;
        string name, rest;
        real   first, second;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "sorrel_model: cannot open %s", path);
        ota1_points = 0;
        ota2_points = 0;
        chop_length = 0;
        loaded = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s", name);
            if (count != 1) break;
            if (name.substr(0, 0) == "#") begin
                count = $fgets(rest, file);
            end else if (name == "ota1_transfer" || name == "ota2_transfer") begin
                count = $fscanf(file, "%f %f", first, second);
                if (count != 2) $fatal(1, "sorrel_model: %s needs a level and an input", name);
                if (name == "ota1_transfer") begin
                    if (ota1_points == TablePoints) $fatal(1, "sorrel_model: ota1_transfer too long");
                    ota1_level[ota1_points] = first;
                    ota1_input[ota1_points] = second;
                    ota1_points++;
                end else begin
                    if (ota2_points == TablePoints) $fatal(1, "sorrel_model: ota2_transfer too long");
                    ota2_level[ota2_points] = first;
                    ota2_input[ota2_points] = second;
                    ota2_points++;
                end
            end else if (name == "chop_sign") begin
                count = $fscanf(file, "%f", first);
                if (count != 1 || (first != 1.0 && first != -1.0)) $fatal(1, "sorrel_model: chop_sign is 1 or -1");
                if (chop_length == ChopLength) $fatal(1, "sorrel_model: chop_sign too long");
                chop_sign[chop_length] = (first > 0) ? 1 : -1;
                chop_length++;
            end else begin
                count = $fscanf(file, "%f", first);
                if (count != 1) $fatal(1, "sorrel_model: %s has no value", name);
                loaded++;
                case (name)
                    "period":            period = first;
                    "g1":                g1 = first;
                    "p1":                p1 = first;
                    "g2":                g2 = first;
                    "p2":                p2 = first;
                    "vrefp":             vrefp_source = first;
                    "vrefn":             vrefn_source = first;
                    "r_ref":             r_ref = first;
                    "c_ref":             c_ref = first;
                    "q_refp":            q_refp = first;
                    "q_refn":            q_refn = first;
                    "tau1":              tau1 = first;
                    "slew1":             slew1 = first;
                    "avail1":            avail1 = first;
                    "step1":             step1 = first;
                    "tau2":              tau2 = first;
                    "slew2":             slew2 = first;
                    "avail2":            avail2 = first;
                    "step2":             step2 = first;
                    "offset_chopped":    offset_chopped = first;
                    "offset_unchopped":  offset_unchopped = first;
                    "flicker_chopped":   flicker_chopped = first;
                    "flicker_unchopped": flicker_unchopped = first;
                    "thermal1":          thermal1 = first;
                    "ktc1":              ktc1 = first;
                    "ktc2":              ktc2 = first;
                    "seed":              random_state = 64'(longint'(first));
                    default: $fatal(1, "sorrel_model: unknown parameter %s", name);
                endcase
            end
        end
        $fclose(file);
        if (loaded != 27) $fatal(1, "sorrel_model: %0d of 27 parameters in %s", loaded, path);
        if (ota1_points < 3 || ota2_points < 3) $fatal(1, "sorrel_model: a transfer has under 3 points");
        if (chop_length == 0) $fatal(1, "sorrel_model: no chop_sign");
        for (int i = 1; i < ota1_points; i++)
            if (ota1_level[i] <= ota1_level[i-1]) $fatal(1, "sorrel_model: ota1_transfer not rising");
        for (int i = 1; i < ota2_points; i++)
            if (ota2_level[i] <= ota2_level[i-1]) $fatal(1, "sorrel_model: ota2_transfer not rising");
    endfunction

    // input that an OTA needs for an output level, clipped at its ends
    function automatic real needed(input real level, input int points, input real levels[TablePoints],
                                   input real inputs[TablePoints]);
        if (level <= levels[0]) return inputs[0];
        if (level >= levels[points-1]) return inputs[points-1];
        for (int i = 1; i < points; i++)
            if (level <= levels[i])
                return inputs[i-1] + (inputs[i] - inputs[i-1]) * (level - levels[i-1]) / (levels[i] - levels[i-1]);
        return inputs[points-1];
    endfunction

    function automatic real clip(input real level, input int points, input real levels[TablePoints]);
        if (level < levels[0]) return levels[0];
        if (level > levels[points-1]) return levels[points-1];
        return level;
    endfunction

    // step from start toward target: slewing beyond the measured step, then one time constant
    function automatic real settle(input real start, input real target, input real tau, input real slew,
                                   input real avail, input real step);
        real delta, slewing, left;
        delta = target - start;
        slewing = ((delta < 0 ? -delta : delta) - step) / slew;
        if (slewing < 0) slewing = 0;
        left = avail - slewing;
        if (left <= 0) return start + (delta < 0 ? -1.0 : 1.0) * slew * avail;
        return target - delta * $exp(-left / tau);
    endfunction

    // seeded normal samples: a 64-bit linear congruential generator and the Box-Muller transform
    function automatic real uniform();
        random_state = random_state * 64'd6364136223846793005 + 64'd1442695040888963407;
        return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian(input real deviation);
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * 3.141592653589793 * uniform();
        return deviation * radius * $cos(angle);
    endfunction

    // flicker as a sum of first-order stages, two a decade from 10 Hz, each low-frequency level K/f
    function automatic void flicker_setup();
        real ratio, corner, level;
        ratio = $sqrt(10.0);
        for (int k = 0; k < FlickerStages; k++) begin
            corner = 10.0 * ratio ** k;
            stage_pole[k] = $exp(-2.0 * 3.141592653589793 * corner * period);
            level = 2.0 * $ln(ratio) / 3.141592653589793 / corner;
            stage_chopped_deviation[k] = $sqrt(level * flicker_chopped / period / 2.0) * (1.0 - stage_pole[k]);
            stage_unchopped_deviation[k] = $sqrt(level * flicker_unchopped / period / 2.0) * (1.0 - stage_pole[k]);
            chopped_stage[k] = 0;
            unchopped_stage[k] = 0;
        end
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "sorrel_model: give +params=FILE");
        load(path);
        flicker_setup();
        vrefp = vrefp_source;
        vrefn = vrefn_source;
        y1 = 0;
        y2 = 0.003;
        sum1_held = 0;
        chop_index = 0;
        bit_out = 1'b1;
    end

    always @(posedge clk) begin
        real v, chop, flicker_c, flicker_u, error1, sampled1, sum1_end1, y1_phase1, y1_sampled;
        real y1_ideal, y1_next, reference, y2_ideal, y2_next, recovery;

        // decision on the second integrator's last output
        v = (y2 >= 0) ? 1.0 : -1.0;
        bit_out = (y2 >= 0);

        // this cycle's chop state and noise
        chop = real'(chop_sign[chop_index]);
        chop_index = (chop_index + 1) % chop_length;
        flicker_c = 0;
        flicker_u = 0;
        for (int k = 0; k < FlickerStages; k++) begin
            chopped_stage[k] = stage_pole[k] * chopped_stage[k] + gaussian(stage_chopped_deviation[k]);
            unchopped_stage[k] = stage_pole[k] * unchopped_stage[k] + gaussian(stage_unchopped_deviation[k]);
            flicker_c += chopped_stage[k];
            flicker_u += unchopped_stage[k];
        end
        error1 = chop * (offset_chopped + flicker_c) + offset_unchopped + flicker_u;
        sampled1 = gaussian($sqrt(thermal1 + ktc1));

        // phase 1: the chop edge moves the summing node, and Cf1 alone carries it to the output
        y1_phase1 = y1;
        for (int i = 0; i < 4; i++)
            y1_phase1 = y1 + (1 + p1) * ((error1 - needed(y1_phase1, ota1_points, ota1_level, ota1_input)) - sum1_held);
        y1_phase1 = clip(y1_phase1, ota1_points, ota1_level);
        sum1_end1 = error1 - needed(y1_phase1, ota1_points, ota1_level, ota1_input);
        y1_sampled = y1_phase1 + gaussian($sqrt(ktc2));

        // the selects draw their charge from the reference pins
        vrefp = vrefp - q_refp / c_ref;
        vrefn = vrefn - q_refn / c_ref;
        reference = vrefp - vrefn;

        // phase 2, first integrator: Cs1 shared by input and DAC
        y1_ideal = y1_phase1;
        for (int i = 0; i < 4; i++)
            y1_ideal = y1_phase1 + g1 * (vin + sampled1 - v * reference)
                       + (1 + p1 + g1) * (error1 - needed(y1_ideal, ota1_points, ota1_level, ota1_input))
                       - (1 + p1) * sum1_end1;
        y1_next = clip(settle(y1_phase1, y1_ideal, tau1, slew1, avail1, step1), ota1_points, ota1_level);
        sum1_held = error1 - needed(y1_next, ota1_points, ota1_level, ota1_input);

        // phase 2, second integrator: Cs2 on y1 and Cd2 on the DAC
        y2_ideal = y2;
        for (int i = 0; i < 4; i++)
            y2_ideal = y2 + g2 * (y1_sampled - v * reference)
                       - (1 + p2 + 2 * g2) * needed(y2_ideal, ota2_points, ota2_level, ota2_input)
                       + (1 + p2) * needed(y2, ota2_points, ota2_level, ota2_input);
        y2_next = clip(settle(y2, y2_ideal, tau2, slew2, avail2, step2), ota2_points, ota2_level);

        y1 = y1_next;
        y2 = y2_next;

        // reference pins recover through their source resistance for the rest of the cycle
        recovery = $exp(-period / (r_ref * c_ref));
        vrefp = vrefp_source + (vrefp - vrefp_source) * recovery;
        vrefn = vrefn_source + (vrefn - vrefn_source) * recovery;
    end

endmodule
