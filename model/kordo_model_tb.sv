// ------------------------------------------------------------------
// kordo_model_tb.sv  Load schedule and sample table for the model
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module kordo_model_tb #(
    parameter real STEP_NS = 0.25
);

    logic clock = 0;
    logic enable = 1;
    real  supply = 0.0;
    real  load = 0.0;
    real  vout, iin, deviation;
    real  stop_time, from_time, every;
    string schedule_path, table_path;

    kordo_model #(.STEP_NS(STEP_NS)) dut (
        .CLK           (clock),
        .EN            (enable),
        .VDD           (supply),
        .I_LOAD        (load),
        .VOUT          (vout),
        .I_IN          (iin),
        .VDD_DEVIATION (deviation)
    );

    // ------------------------------------------------------------------
    // Options
    // ------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("schedule=%s", schedule_path))
            $fatal(1, "kordo_model_tb: no +schedule=FILE given");
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "kordo_model_tb: no +table=FILE given");
        if (!$value$plusargs("stop=%f", stop_time) || stop_time <= 0.0)
            $fatal(1, "kordo_model_tb: no positive +stop=SECONDS given");
        if (!$value$plusargs("from=%f", from_time))
            from_time = 0.0;
        if (!$value$plusargs("every=%f", every))
            every = STEP_NS * 1e-9;
        if (every < STEP_NS * 1e-9)
            $fatal(1, "kordo_model_tb: +every is shorter than the model step");

        // supply of the fit unless +vdd is given
        wait (dut.loaded);
        if (!$value$plusargs("vdd=%f", supply))
            supply = dut.vdd_fit;

        wait (dut.running);
        #(stop_time * 1e9);
        $finish;
    end

    // ------------------------------------------------------------------
    // Clock from the model's own frequency
    // ------------------------------------------------------------------
    initial begin
        wait (dut.running);
        forever #(0.5e9 / dut.fclk) clock = ~clock;
    end

    // ------------------------------------------------------------------
    // Schedule, one "seconds amperes [EN]" line an entry
    // ------------------------------------------------------------------
    // EN is high on a line that leaves it out.
    initial begin : schedule
        string line, level;
        // verilator lint_off UNUSEDSIGNAL
        string rest;
        // verilator lint_on UNUSEDSIGNAL
        real at, value;
        int handle, fields, number;

        wait (dut.loaded);
        handle = $fopen(schedule_path, "r");
        if (handle == 0)
            $fatal(1, "kordo_model_tb: cannot open schedule %s", schedule_path);
        number = 0;
        while ($fgets(line, handle) != 0) begin
            number++;
            fields = $sscanf(line, "%f %f %s %s", at, value, level, rest);
            if (fields <= 0 && line.len() <= 1) continue;
            if (fields == 2)
                level = "1";
            if ((fields != 2 && fields != 3) || (level != "0" && level != "1"))
                $fatal(1, "kordo_model_tb: %s line %0d is not 'seconds amperes [0|1]': %s",
                       schedule_path, number, line);
            if (at * 1e9 < $realtime)
                $fatal(1, "kordo_model_tb: %s line %0d goes back in time",
                       schedule_path, number);
            #(at * 1e9 - $realtime);
            load = value;
            enable = (level == "1");
        end
        $fclose(handle);
        if (number == 0)
            $fatal(1, "kordo_model_tb: %s is empty", schedule_path);
    end

    // ------------------------------------------------------------------
    // Sample table
    // ------------------------------------------------------------------
    // Samples fall half a model step after the model's updates, so that
    // every sample sees a finished update.
    initial begin : samples
        int handle;
        wait (dut.running);
        handle = $fopen(table_path, "w");
        if (handle == 0)
            $fatal(1, "kordo_model_tb: cannot write %s", table_path);
        $fdisplay(handle, "time vout iin vdd_deviation iload en clk");
        #(from_time * 1e9 - $realtime + 0.5 * STEP_NS);
        forever begin
            $fdisplay(handle, "%.12e %.9e %.9e %.9e %.9e %0d %0d", $realtime * 1e-9,
                      vout, iin, deviation, load, enable, clock);
            #(every * 1e9);
        end
    end

    // ------------------------------------------------------------------
    // Standby check
    // ------------------------------------------------------------------
    // A clock gate of the testbench's own marks each half cycle that
    // begins with no gated edge. Through such a half cycle the model
    // must deliver nothing, so every model step lowers VOUT by exactly
    // I_load t / (C_out + C_fly), I_IN is iq_standby and the bounce
    // output is zero.
    bit gate_open, resting;

    initial begin
        gate_open = 1;
        resting = 0;
    end

    always @(posedge clock or negedge clock) begin
        resting <= !gate_open;
        if (!clock) gate_open <= enable;
    end

    initial begin : standby_check
        real previous, held, expected, delay;
        wait (dut.running);
        forever begin
            wait (resting);

            // half way between model steps
            delay = ($floor($realtime / STEP_NS) + 0.5) * STEP_NS - $realtime;
            #(delay > 0.0 ? delay : delay + STEP_NS);
            previous = vout;
            held = load;
            while (resting) begin
                if (iin != dut.iq_standby || deviation != 0.0)
                    $fatal(1, "kordo_model_tb: at %.3f ns in standby I_IN is %g A and the bounce %g V",
                           $realtime, iin, deviation);
                #(STEP_NS);
                expected = previous - held * STEP_NS * 1e-9 / (dut.cout + dut.cfly);
                if (resting && load == held && (vout - expected > 1e-9 || expected - vout > 1e-9))
                    $fatal(1, "kordo_model_tb: at %.3f ns in standby VOUT is %.9f V, not %.9f V",
                           $realtime, vout, expected);
                previous = vout;
                held = load;
            end
        end
    end

endmodule
