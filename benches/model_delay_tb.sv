// Delay of the real-number model for one overdrive, stepped as the transistor delay bench steps the rail.
`timescale 1ns / 1ps

module model_delay_tb;

    real        rail;
    logic       en;
    logic       en_ov;
    logic       preset;
    logic       preset_ov;
    logic [4:0] trim;
    logic [4:0] trim_ov;
    logic       uv;
    logic       ov;
    string      channel;
    real        overdrive;
    real        trip;
    real        middle;
    int         step;

    uvmon_model dut (.rail(rail), .en(en), .en_ov(en_ov), .preset(preset), .preset_ov(preset_ov), .trim(trim),
                     .trim_ov(trim_ov), .uv(uv), .ov(ov));

    // UNDERVOLTAGE
    // The rail falls from 50 mV above the falling trip at code 16 to overdrive below it.
    task automatic undervoltage_delay();
        trim      = 5'd16;
        trim_ov   = 5'd16;
        en        = 1'b1;
        en_ov     = 1'b0;
        preset    = 1'b1;
        preset_ov = 1'b0;
        rail      = 1.0;
        #1;
        trip = dut.falling_trip(trim);
        rail = trip + 0.050;

        // Rail-good state
        #(dut.wake_time + 200.0);
        preset = 1'b0;
        #300;
        if (uv !== 1'b0) $fatal(1, "model_delay_tb: uv is %b before the step", uv);

        // 1 ns edge in 100 steps
        middle = $realtime + 0.5;
        for (step = 1; step <= 100; step++) begin
            #0.01;
            rail = trip + 0.050 - (0.050 + overdrive) * step / 100.0;
        end

        fork
            begin
                @(posedge uv);
                $display("model_delay_ns = %.6f", $realtime - middle);
            end
            begin
                #2000;
                $fatal(1, "model_delay_tb: uv did not rise within 2 us");
            end
        join_any
    endtask

    // OVERVOLTAGE
    // The rail rises from 50 mV below the rising trip at code 16 to overdrive above it.
    task automatic overvoltage_delay();
        trim      = 5'd16;
        trim_ov   = 5'd16;
        en        = 1'b1;
        en_ov     = 1'b1;
        preset    = 1'b0;
        preset_ov = 1'b1;
        rail      = 1.0;
        #1;
        trip = dut.ov_rising_trip(trim_ov);
        rail = trip - 0.050;

        // Rail below the trip
        #(dut.ov_wake_time + 200.0);
        preset_ov = 1'b0;
        #300;
        if (ov !== 1'b0) $fatal(1, "model_delay_tb: ov is %b before the step", ov);

        // 1 ns edge in 100 steps
        middle = $realtime + 0.5;
        for (step = 1; step <= 100; step++) begin
            #0.01;
            rail = trip - 0.050 + (0.050 + overdrive) * step / 100.0;
        end

        fork
            begin
                @(posedge ov);
                $display("model_delay_ns = %.6f", $realtime - middle);
            end
            begin
                #2000;
                $fatal(1, "model_delay_tb: ov did not rise within 2 us");
            end
        join_any
    endtask

    initial begin
        if (!$value$plusargs("overdrive=%f", overdrive)) $fatal(1, "model_delay_tb: no +overdrive=VOLTS");
        if (!$value$plusargs("channel=%s", channel)) channel = "uv";
        if (channel == "uv") undervoltage_delay();
        else if (channel == "ov") overvoltage_delay();
        else $fatal(1, "model_delay_tb: unknown +channel=%s, not uv or ov", channel);
        $finish;
    end

endmodule
