// Delay of the real-number model for one overdrive, stepped as the transistor delay bench steps the rail.
`timescale 1ns / 1ps

module model_delay_tb;

    real        rail;
    logic       en;
    logic       preset;
    logic [4:0] trim;
    logic       uv;
    real        overdrive;
    real        trip;
    real        middle;
    int         step;

    uvmon_model dut (.rail(rail), .en(en), .preset(preset), .trim(trim), .uv(uv));

    initial begin
        if (!$value$plusargs("overdrive=%f", overdrive)) $fatal(1, "model_delay_tb: no +overdrive=VOLTS");
        trim   = 5'd16;
        en     = 1'b1;
        preset = 1'b1;
        rail   = 1.0;
        #1;
        trip = dut.falling_trip(trim);
        rail = trip + 0.050;

        // RAIL-GOOD STATE
        #(dut.wake_time + 200.0);
        preset = 1'b0;
        #300;
        if (uv !== 1'b0) $fatal(1, "model_delay_tb: uv is %b before the step", uv);

        // 1 NS EDGE IN 100 STEPS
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
        $finish;
    end

endmodule
