// Real-number model of the dibulk lane. At clk falling the sampler holds its polynomial of vinp - vinn, the
// top plates see it attenuated by alpha, and the six comparators decide in turn against their trimmed
// thresholds with noise, each decision stepping the DAC by its group's weight and leaving its signed kick on the
// top plates. Each stage is timed as the chain runs on transistors (decision time against the comparator's own
// input, sensing, fired flag to the next start across its group's step), and a bit whose fired flag comes after
// clk rising reads 0, together with every later bit. With cal = 1 the inputs are parked, the DAC frozen and the
// top plates held on vcm: the six comparators start side by side, each decision moves the thresholds of those
// still deciding by the neighbour kick, and a bit reads 0 only where its own fired flag comes after clk rising.
`timescale 1ns / 1ps

module dibulk_lane (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       pd,
    input  logic       cal,
    input  logic [4:0] trim0, trim1, trim2, trim3, trim4, trim5,
    output logic [5:0] d
);

    localparam int COMPARATORS = 6;
    localparam int CODES = 31;
    localparam int GROUPS = 6;
    localparam int TABLE_POINTS = 8;

    // Parameters of the corner, from +dibulk_params
    real vrefp, vrefn, vcm;
    real sampler_poly_v [4];            // held vinp - vinn against vinp - vinn: c0 + c1 v + c2 v^2 + c3 v^3
    real dac_group_ff [GROUPS];         // one side, groups 16, 8, 4, 2, 1 and the dummy unit
    real top_parasitic_ff;              // top plate to everything but the array
    real bottom_parasitic_ff;           // each side's bottom plates in all, driven so out of the charge balance
    real offset_mv [COMPARATORS];       // threshold at code 0
    real trim_curve_mv [CODES];         // threshold against code -15 .. +15, less the threshold at code 0
    real kick_mv [2];                   // top-plate residue of one decision, q = 0 and q = 1
    real noise_mv;                      // comparator, rms at its input, each decision
    real sampler_noise_mv;              // kT/C of the top plates, rms at the comparator, each sample
    real decision_mv [TABLE_POINTS];    // decision time against |v - theta| at the comparator, rising
    real decision_q0_ns [TABLE_POINTS];
    real decision_q1_ns [TABLE_POINTS];
    real first_start_ns, sensing_ns;
    real fired_to_start_ns [COMPARATORS]; // fired flag k to the next clock, k = 5 .. 1 (groups 16 .. 1)
    real calibration_start_ns [COMPARATORS]; // clk falling to comparator k's clock with cal = 1
    real calibration_kick_mv;           // threshold shift from one earlier neighbour's decision, q = 1 positive
    real register_ns;                   // clk rising to the output register's clock

    // Derived
    real alpha;
    real weight_v [COMPARATORS];        // differential step at the comparator after decision k (k = 1 .. 5)

    int noise_seed = 1;
    bit loaded = 1'b0;

    // Record of the last conversion, for benches
    real fired_ns [COMPARATORS];        // fired flag after clk falling
    logic [5:0] decided;
    int stages_fired = 0;
    real last_fired_ns = 0.0;
    int conversions = 0;

    // Parameter file: each line a key and its values, # starting a comment
    localparam int KEYS = 17;
    string key_names [KEYS] = '{"vref_v", "sampler_poly_v", "dac_group_ff", "top_parasitic_ff", "bottom_parasitic_ff",
                                "offset_mv", "trim_curve_mv", "kick_mv", "noise_mv", "sampler_noise_mv", "decision_mv",
                                "decision_q1_ns", "decision_q0_ns", "chain_ns", "calibration_start_ns",
                                "calibration_kick_mv", "register_ns"};
    int  key_counts [KEYS] = '{3, 4, GROUPS, 1, 1, COMPARATORS, CODES, 2, 1, 1, TABLE_POINTS, TABLE_POINTS,
                               TABLE_POINTS, 7, COMPARATORS, 1, 1};
    bit  key_optional [KEYS] = '{0, 0, 0, 0, 1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 1};
    bit  key_seen [KEYS];
    real values [CODES];
    string parameter_path, token, rest;
    int  parameter_file;

    task read_values(input int index);
        int count;
        for (int i = 0; i < key_counts[index]; i++) begin
            count = $fscanf(parameter_file, "%f", values[i]);
            if (count != 1)
                $fatal(1, "dibulk_lane: %s: %s takes %0d numbers", parameter_path, key_names[index], key_counts[index]);
        end
    endtask

    // Icarus mishandles string case items and strings in automatic tasks, so keys are matched by index here.
    task read_parameters();
        int index, count;
        parameter_file = $fopen(parameter_path, "r");
        if (parameter_file == 0) $fatal(1, "dibulk_lane: cannot open %s", parameter_path);
        bottom_parasitic_ff = 0.0;
        sampler_noise_mv = 0.0;
        register_ns = 0.0;
        foreach (key_seen[i]) key_seen[i] = 1'b0;
        forever begin
            token = "";
            count = $fscanf(parameter_file, "%s", token);
            if (count != 1) break;
            if (token.substr(0, 0) == "#") begin
                count = $fgets(rest, parameter_file);
                continue;
            end
            index = -1;
            foreach (key_names[i]) if (key_names[i] == token) index = i;
            if (index < 0) $fatal(1, "dibulk_lane: %s: unknown key or extra value '%s'", parameter_path, token);
            if (key_seen[index]) $fatal(1, "dibulk_lane: %s: %s given twice", parameter_path, token);
            key_seen[index] = 1'b1;
            read_values(index);
            case (index)
                0: begin
                    vrefp = values[0];
                    vrefn = values[1];
                    vcm = values[2];
                end
                1:  foreach (sampler_poly_v[i]) sampler_poly_v[i] = values[i];
                2:  foreach (dac_group_ff[i]) dac_group_ff[i] = values[i];
                3:  top_parasitic_ff = values[0];
                4:  bottom_parasitic_ff = values[0];
                5:  foreach (offset_mv[i]) offset_mv[i] = values[i];
                6:  foreach (trim_curve_mv[i]) trim_curve_mv[i] = values[i];
                7: begin
                    kick_mv[1] = values[0];
                    kick_mv[0] = values[1];
                end
                8:  noise_mv = values[0];
                9:  sampler_noise_mv = values[0];
                10: foreach (decision_mv[i]) decision_mv[i] = values[i];
                11: foreach (decision_q1_ns[i]) decision_q1_ns[i] = values[i];
                12: foreach (decision_q0_ns[i]) decision_q0_ns[i] = values[i];
                13: begin
                    first_start_ns = values[0];
                    sensing_ns = values[1];
                    // after comparators 5 .. 1: values 2 .. 6
                    for (int k = 1; k < COMPARATORS; k++) fired_to_start_ns[k] = values[7 - k];
                end
                14: foreach (calibration_start_ns[i]) calibration_start_ns[i] = values[i];
                15: calibration_kick_mv = values[0];
                16: register_ns = values[0];
            endcase
        end
        $fclose(parameter_file);

        foreach (key_names[i])
            if (!key_optional[i] && !key_seen[i]) $fatal(1, "dibulk_lane: %s has no %s", parameter_path, key_names[i]);
        foreach (decision_mv[i])
            if (decision_mv[i] <= 0.0 || (i > 0 && decision_mv[i] <= decision_mv[i - 1]))
                $fatal(1, "dibulk_lane: %s: decision_mv must rise from above 0", parameter_path);
    endtask

    // Charge balance on one side's top plate
    function automatic void derive();
        real array_ff, total_ff;
        array_ff = 0.0;
        foreach (dac_group_ff[i]) array_ff += dac_group_ff[i];
        total_ff = array_ff + top_parasitic_ff;
        alpha = array_ff / total_ff;
        // Comparator k steps group 5 - k (16 units after comparator 5), comparator 0 steps nothing
        weight_v[0] = 0.0;
        for (int k = 1; k < COMPARATORS; k++)
            weight_v[k] = (vrefp - vrefn) * dac_group_ff[COMPARATORS - 1 - k] / total_ff;
    endfunction

    initial begin
        if (!$value$plusargs("dibulk_params=%s", parameter_path)) $fatal(1, "dibulk_lane: no +dibulk_params=FILE");
        void'($value$plusargs("dibulk_seed=%d", noise_seed));
        read_parameters();
        derive();
        decided = '0;
        loaded = 1'b1;
    end

    // Thresholds
    function automatic int trim_value(input logic [4:0] port);
        if ($isunknown(port)) return 0;
        return port[4] ? -int'(port[3:0]) : int'(port[3:0]);
    endfunction

    function automatic int trim_code(input int k);
        case (k)
            0: return trim_value(trim0);
            1: return trim_value(trim1);
            2: return trim_value(trim2);
            3: return trim_value(trim3);
            4: return trim_value(trim4);
            default: return trim_value(trim5);
        endcase
    endfunction

    function real theta_mv(input int k);
        return offset_mv[k] + trim_curve_mv[trim_code(k) + 15];
    endfunction

    function real step_mv();
        return (trim_curve_mv[CODES - 1] - trim_curve_mv[0]) / (CODES - 1);
    endfunction

    task set_offset_mv(input int k, input real mv);
        offset_mv[k] = mv;
    endtask

    task set_noise_mv(input real mv);
        noise_mv = mv;
    endtask

    task set_sampler_noise_mv(input real mv);
        sampler_noise_mv = mv;
    endtask

    task set_calibration_kick_mv(input real mv);
        calibration_kick_mv = mv;
    endtask

    task set_calibration_start_ns(input int k, input real ns);
        calibration_start_ns[k] = ns;
    endtask

    // Decision time against |v - theta| at the comparator, in mV
    function automatic real table_ns(input int q, input int i);
        return q ? decision_q1_ns[i] : decision_q0_ns[i];
    endfunction

    function automatic real decision_ns(input int q, input real overdrive_mv);
        real v, slope;
        int i;
        v = (overdrive_mv > 1.0e-9) ? overdrive_mv : 1.0e-9;
        if (v >= decision_mv[TABLE_POINTS - 1]) return table_ns(q, TABLE_POINTS - 1);

        // Interpolated in ln v, and below the table along its first segment (regeneration is exponential)
        i = 1;
        while (i < TABLE_POINTS - 1 && v >= decision_mv[i]) i++;
        slope = (table_ns(q, i) - table_ns(q, i - 1)) / ($ln(decision_mv[i]) - $ln(decision_mv[i - 1]));
        return table_ns(q, i - 1) + slope * ($ln(v) - $ln(decision_mv[i - 1]));
    endfunction

    function automatic real gaussian();
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // Conversion
    real  fall_time;
    logic [5:0] bits;
    bit   converted = 1'b0;
    bit   calibrating = 1'b0;

    // Every comparator at one fixed input and the DAC out of the loop, as the sequencer bench drives the bank
    bit   inputs_held = 1'b0;
    real  held_input_mv = 0.0;

    task hold_comparator_inputs(input real mv);
        inputs_held = 1'b1;
        held_input_mv = mv;
    endtask

    task release_comparator_inputs();
        inputs_held = 1'b0;
    endtask

    function automatic real comparator_input_mv(input real x);
        return inputs_held ? held_input_mv : 1000.0 * x;
    endfunction

    // Calibration: the decisions land in the order of their fired flags. A decision that a kick hastens to
    // before the kick's own fired flag is held at that flag, since the kick cannot act before it lands.
    task automatic calibration_decisions(input real x);
        real overdrive_mv [COMPARATORS];
        bit  pending [COMPARATORS];
        real shift_mv, landed_ns, earliest_ns, fired, overdrive;
        int  next, q;
        for (int k = COMPARATORS - 1; k >= 0; k--) begin
            overdrive_mv[k] = comparator_input_mv(x) + noise_mv * gaussian() - theta_mv(k);
            pending[k] = 1'b1;
        end
        shift_mv = 0.0;
        landed_ns = 0.0;
        repeat (COMPARATORS) begin
            next = -1;
            earliest_ns = 0.0;
            for (int k = COMPARATORS - 1; k >= 0; k--)
                if (pending[k]) begin
                    overdrive = overdrive_mv[k] - shift_mv;
                    fired = calibration_start_ns[k] + sensing_ns
                            + decision_ns(overdrive > 0.0, (overdrive < 0.0) ? -overdrive : overdrive);
                    if (next < 0 || fired < earliest_ns) begin
                        next = k;
                        earliest_ns = fired;
                    end
                end
            q = (overdrive_mv[next] - shift_mv > 0.0);
            bits[next] = q;
            fired_ns[next] = (earliest_ns > landed_ns) ? earliest_ns : landed_ns;
            landed_ns = fired_ns[next];
            pending[next] = 1'b0;
            shift_mv += q ? calibration_kick_mv : -calibration_kick_mv;
        end
    endtask

    always @(negedge clk) begin
        real vin, x, v, overdrive, start;
        int  q;
        if (loaded && pd === 1'b0) begin
            fall_time = $realtime;
            bits = '0;
            calibrating = (cal === 1'b1);

            // Sample and hold
            vin = vinp - vinn;
            v = sampler_poly_v[0] + vin * (sampler_poly_v[1] + vin * (sampler_poly_v[2] + vin * sampler_poly_v[3]));
            x = calibrating ? 0.0 : alpha * v;
            x += sampler_noise_mv * gaussian() / 1000.0;

            if (calibrating)
                calibration_decisions(x);
            else begin
                // Decisions along the chain
                start = first_start_ns;
                for (int k = COMPARATORS - 1; k >= 0; k--) begin
                    overdrive = comparator_input_mv(x) + noise_mv * gaussian() - theta_mv(k);
                    q = (overdrive > 0.0);
                    bits[k] = q;
                    fired_ns[k] = start + decision_ns(q, (overdrive < 0.0) ? -overdrive : overdrive) + sensing_ns;
                    x += kick_mv[q] / 1000.0;
                    x -= (q ? 1.0 : -1.0) * weight_v[k];
                    if (k > 0) start = fired_ns[k] + fired_to_start_ns[k];
                end
            end
            converted = 1'b1;
        end else
            converted = 1'b0;
    end

    // Output register: a stage whose fired flag comes after clk rising never loads its bit, nor do later stages of
    // the chain
    always @(posedge clk or posedge pd) begin
        real elapsed;
        if (pd === 1'b1) begin
            d <= '0;
        end else if (converted) begin
            elapsed = $realtime - fall_time + register_ns;
            decided = '0;
            stages_fired = 0;
            last_fired_ns = 0.0;
            for (int k = COMPARATORS - 1; k >= 0; k--)
                if (fired_ns[k] <= elapsed) begin
                    decided[k] = 1'b1;
                    stages_fired++;
                    if (fired_ns[k] > last_fired_ns) last_fired_ns = fired_ns[k];
                end else if (!calibrating)
                    break;
            d <= bits & decided;
            conversions++;
            converted = 1'b0;
        end
    end

endmodule
