// Real-number model of the monitor's undervoltage and overvoltage channels, fitted from transistor runs at one corner.
`timescale 1ns / 1ps

module uvmon_model #(
    parameter string PARAMETER_FILE = "uvmon_model.params"  // +uvmon_params=FILE overrides
) (
    input  real        rail,
    input  logic       en,
    input  logic       en_ov,
    input  logic       preset,
    input  logic       preset_ov,
    input  logic [4:0] trim,
    input  logic [4:0] trim_ov,
    output logic       uv,
    output logic       ov
);

    // PARAMETERS
    // Undervoltage channel
    real vth_center;   // falling trip at code 16 (V)
    real trim_step;    // fall of the trip for each code at code 16 (V)
    real trim_bow;     // curvature of the trip against the code (V)
    real hysteresis;   // rising trip above the falling trip (V)
    real delay_fixed;  // t0, latency that no overdrive shortens (ns)
    real delay_charge; // k, overdrive-time that the slow node needs to swing (V ns)
    real delay_knee;   // v_knee, drive that the feedback adds at zero overdrive (V)
    real wake_time;    // blanking after en rises (ns)

    // Overvoltage channel
    real ov_vth_center;   // rising trip at code 16 (V)
    real ov_trim_step;    // fall of the trip for each code at code 16 (V)
    real ov_trim_bow;     // V
    real ov_hysteresis;   // rising trip above the falling trip (V)
    real ov_delay_fixed;  // ns
    real ov_delay_charge; // V ns
    real ov_delay_knee;   // V
    real ov_wake_time;    // blanking after en and en_ov are both high (ns)

    string file_name;
    int    found;

    task automatic read_parameters;
        int        handle;
        int        count;
        logic [8*24-1:0] name;
        string     line;
        real       value;
        int        line_number;

        if (!$value$plusargs("uvmon_params=%s", file_name)) file_name = PARAMETER_FILE;
        handle = $fopen(file_name, "r");
        if (handle == 0) $fatal(1, "uvmon_model: cannot open %s", file_name);

        found = 0;
        line_number = 0;
        while ($fgets(line, handle) != 0) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2) $fatal(1, "uvmon_model: %s line %0d is not a name and a number", file_name, line_number);
            case (name)
                "vth_center_v":        begin vth_center      = value; found |= 1;     end
                "trim_step_v":         begin trim_step       = value; found |= 2;     end
                "hysteresis_v":        begin hysteresis      = value; found |= 4;     end
                "delay_fixed_ns":      begin delay_fixed     = value; found |= 8;     end
                "delay_charge_vns":    begin delay_charge    = value; found |= 16;    end
                "delay_knee_v":        begin delay_knee      = value; found |= 32;    end
                "wake_ns":             begin wake_time       = value; found |= 64;    end
                "trim_bow_v":          begin trim_bow        = value; found |= 128;   end
                "ov_vth_center_v":     begin ov_vth_center   = value; found |= 256;   end
                "ov_trim_step_v":      begin ov_trim_step    = value; found |= 512;   end
                "ov_hysteresis_v":     begin ov_hysteresis   = value; found |= 1024;  end
                "ov_delay_fixed_ns":   begin ov_delay_fixed  = value; found |= 2048;  end
                "ov_delay_charge_vns": begin ov_delay_charge = value; found |= 4096;  end
                "ov_delay_knee_v":     begin ov_delay_knee   = value; found |= 8192;  end
                "ov_wake_ns":          begin ov_wake_time    = value; found |= 16384; end
                "ov_trim_bow_v":       begin ov_trim_bow     = value; found |= 32768; end
                default: $fatal(1, "uvmon_model: %s line %0d has an unknown name %0s", file_name, line_number, name);
            endcase
        end
        $fclose(handle);
        if (found != 65535) $fatal(1, "uvmon_model: %s lacks parameters (mask %b)", file_name, found);
        if (trim_step <= 0.0 || hysteresis < 0.0 || delay_fixed < 0.0 || delay_charge <= 0.0 || wake_time < 0.0 ||
            ov_trim_step <= 0.0 || ov_hysteresis < 0.0 || ov_delay_fixed < 0.0 || ov_delay_charge <= 0.0 ||
            ov_wake_time < 0.0)
            $fatal(1, "uvmon_model: %s has a parameter out of its range", file_name);
    endtask

    // CHANNELS
    // Disabled, the undervoltage channel reads rail-bad and the overvoltage channel is gated to 0.
    uvmon_model_channel #(.FLAGS_HIGH(1'b0), .OFF_LEVEL(1'b1)) undervoltage (
        .rail(rail), .en(en), .preset(preset), .trim(trim), .flag(uv)
    );

    uvmon_model_channel #(.FLAGS_HIGH(1'b1), .OFF_LEVEL(1'b0)) overvoltage (
        .rail(rail), .en(en && en_ov), .preset(preset_ov), .trim(trim_ov), .flag(ov)
    );

    initial begin
        read_parameters();
        undervoltage.configure(vth_center, trim_step, trim_bow, hysteresis, delay_fixed, delay_charge, delay_knee,
                               wake_time);
        overvoltage.configure(ov_vth_center, ov_trim_step, ov_trim_bow, ov_hysteresis, ov_delay_fixed,
                              ov_delay_charge, ov_delay_knee, ov_wake_time);
    end

    // TRIPS AT A CODE
    function automatic real falling_trip(input logic [4:0] code);
        return undervoltage.flag_trip(code);
    endfunction

    function automatic real rising_trip(input logic [4:0] code);
        return undervoltage.release_trip(code);
    endfunction

    function automatic real ov_rising_trip(input logic [4:0] code);
        return overvoltage.flag_trip(code);
    endfunction

    function automatic real ov_falling_trip(input logic [4:0] code);
        return overvoltage.release_trip(code);
    endfunction

endmodule


// One channel of the monitor, with its trim, hysteresis and delay law.
module uvmon_model_channel #(
    parameter bit   FLAGS_HIGH = 1'b0,  // flag set by a rail above its trip rather than below
    parameter logic OFF_LEVEL  = 1'b1   // flag while en is low
) (
    input  real        rail,
    input  logic       en,
    input  logic       preset,
    input  logic [4:0] trim,
    output logic       flag
);

    // PARAMETERS
    // Set once by the parent through configure, before the channel runs.
    real vth_center;   // trip that sets the flag, at code 16 (V)
    real trim_step;    // fall of the trip for each code at code 16 (V)
    real trim_bow;     // curvature of the trip against the code (V)
    real hysteresis;   // distance of the releasing trip from the setting one (V)
    real delay_fixed;  // t0, latency that no overdrive shortens (ns)
    real delay_charge; // k, overdrive-time that the slow node needs to swing (V ns)
    real delay_knee;   // v_knee, drive that the feedback adds at zero overdrive (V)
    real wake_time;    // blanking after en rises (ns)
    bit  configured = 1'b0;

    task automatic configure(input real center, input real step, input real bow, input real band, input real fixed,
                             input real charge, input real knee, input real wake);
        vth_center   = center;
        trim_step    = step;
        trim_bow     = bow;
        hysteresis   = band;
        delay_fixed  = fixed;
        delay_charge = charge;
        delay_knee   = knee;
        wake_time    = wake;
        configured   = 1'b1;
    endtask

    // TRIPS
    // A higher code taps the string lower, so its trip at the rail is lower. The bow is fitted
    // through codes 0, 16 and 31, because the tree's steps are not all equal.
    function automatic real flag_trip(input logic [4:0] code);
        real offset;
        offset = real'(code) - 16.0;
        return vth_center - trim_step * offset + trim_bow * offset * offset;
    endfunction

    function automatic real release_trip(input logic [4:0] code);
        return FLAGS_HIGH ? flag_trip(code) - hysteresis : flag_trip(code) + hysteresis;
    endfunction

    // DECISION
    // Once the rail is past the trip that leaves the present state, the slow node slews at a rate
    // set by the overdrive plus the knee, so the decision is reached when the integral of
    // (v_od + v_knee) over time reaches k, and the flag follows t0 later. For a step this is
    // t_d = t0 + k / (v_od + v_knee), the law t_d ~ C VDD / (gm v_od) with the feedback's own drive
    // added. The drive never goes negative, so an overdrive below -v_knee never decides.
    logic flagged;
    logic en_before;
    real  integral;    // V ns since the rail passed the trip
    real  drive;       // V
    real  last_time;
    real  blank_until;
    real  decide_at;   // negative when no decision is under way
    real  output_at;   // negative when no output change is pending

    // Times are kept on the 1 ps grid of the timescale, so that a wake-up is never rounded to no delay.
    function automatic real on_grid(input real time_ns);
        return $ceil(time_ns * 1000.0 - 1e-6) / 1000.0;
    endfunction

    function automatic real next_event();
        real soonest;
        soonest = -1.0;
        if (decide_at >= 0.0) soonest = decide_at;
        if (output_at >= 0.0 && (soonest < 0.0 || output_at < soonest)) soonest = output_at;
        if (blank_until > $realtime + 0.0005 && (soonest < 0.0 || blank_until < soonest)) soonest = blank_until;
        return soonest;
    endfunction

    task automatic settle();
        real now;
        real overdrive;

        now = $realtime;
        integral += drive * (now - last_time);
        last_time = now;

        if (en && !en_before) blank_until = on_grid(now + wake_time);
        en_before = en;

        // Disabled or blanking sets the flag, and blanking wins over preset as in the gain stage.
        if (!en || now < blank_until - 0.0005) begin
            flagged   = 1'b1;
            integral  = 0.0;
            drive     = 0.0;
            decide_at = -1.0;
            output_at = -1.0;
        end else if (preset) begin
            flagged   = 1'b0;
            integral  = 0.0;
            drive     = 0.0;
            decide_at = -1.0;
            output_at = -1.0;
        end else if (output_at >= 0.0) begin
            if (now >= output_at - 0.0005) begin
                flagged   = !flagged;
                output_at = -1.0;
                integral  = 0.0;
                drive     = 0.0;
            end
        end

        // Overdrive past the trip that leaves the present state
        if (en && now >= blank_until - 0.0005 && !preset && output_at < 0.0) begin
            if (flagged) overdrive = FLAGS_HIGH ? release_trip(trim) - rail : rail - release_trip(trim);
            else overdrive = FLAGS_HIGH ? rail - flag_trip(trim) : flag_trip(trim) - rail;
            if (overdrive > 0.0) begin
                drive = overdrive + delay_knee;
                if (drive < 0.0) drive = 0.0;
                if (integral >= delay_charge || (decide_at >= 0.0 && now >= decide_at - 0.0005)) begin
                    output_at = on_grid(now + delay_fixed);
                    decide_at = -1.0;
                    drive     = 0.0;
                end else if (drive > 0.0) begin
                    decide_at = on_grid(now + (delay_charge - integral) / drive);
                end else begin
                    decide_at = -1.0;
                end
            end else begin
                integral  = 0.0;
                drive     = 0.0;
                decide_at = -1.0;
            end
        end

        if (!en) flag = OFF_LEVEL;
        else flag = flagged;
    endtask

    // EVENT LOOP
    // Wakes on any input and at the next decision, output change or end of blanking.
    initial begin
        real soonest;

        flagged     = 1'b1;
        en_before   = 1'b0;
        integral    = 0.0;
        drive       = 0.0;
        last_time   = 0.0;
        blank_until = 0.0;
        decide_at   = -1.0;
        output_at   = -1.0;
        wait (configured);

        forever begin
            settle();
            soonest = next_event();
            if (soonest > $realtime + 0.0005) begin
                fork
                    #(soonest - $realtime);
                    @(rail or en or preset or trim);
                join_any
                disable fork;
            end else if (soonest >= 0.0) begin
                $fatal(1, "uvmon_model: an event due at %0.3f ns was not taken", soonest);
            end else begin
                @(rail or en or preset or trim);
            end
        end
    end

endmodule
