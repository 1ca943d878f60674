// ------------------------------------------------------------------
// kordo_model.sv  Real-number model of the Kordo doubler
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module kordo_model #(
    parameter real STEP_NS = 0.25
) (
    input  logic CLK,
    input  logic EN,
    input  real  VDD,
    input  real  I_LOAD,
    output real  VOUT,
    output real  I_IN,
    output real  VDD_DEVIATION
);

    localparam real PI = 3.14159265358979323846;

    // ------------------------------------------------------------------
    // Parameters, read from the file named by +parameters=FILE
    // ------------------------------------------------------------------
    real vdd_fit;       // supply of the transistor runs (V)
    real voc;           // open-circuit VOUT at vdd_fit (V)
    real rout;          // output resistance (ohm)
    real cout;          // output capacitance (F)
    real cfly;          // one flying capacitor (F)
    real fclk;          // clock frequency (Hz)
    real iq;            // no-load supply current (A)
    real iq_standby;    // supply current with the clock gate closed (A)
    real bounce_0;      // die VDD bounce at no load (V)
    real bounce_1ma;    // die VDD bounce at 1 mA (V)
    real bounce_tau;    // decay of the bounce (s)
    real ring_period;   // ring of the package path (s)
    real ripple_1ma;    // VOUT ripple, peak to peak, at 1 mA (V)

    localparam int COUNT = 13;
    bit [COUNT-1:0] seen;
    bit loaded  = 0;    // parameters read
    bit running = 0;    // supply known, VOUT set

    // ------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------
    real half_period;           // 1 / (2 fclk)
    real capacitance;           // C_out with the connected flying capacitor
    real dynamic_resistance;    // sets the recovery after a load change (ohm)
    real window;                // time a half cycle's charge takes to deliver
    real last_time;             // VOUT is integrated up to here (s)
    real pump_current;
    real delivery_end;
    real edge_time;
    real edge_load;
    real load;
    bit  gate_open;             // clock gate flop, EN taken on the falling CLK edge
    bit  pumping;               // this half cycle began with a gated clock edge

    // ------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------
    // Icarus compares strings wrongly in a case statement, so the names
    // are matched one by one.
    function automatic int slot(input string name);
        for (int i = 0; i < COUNT; i++)
            if (name == name_of(i)) return i;
        return -1;
    endfunction

    task automatic store(input int index, input real value);
        case (index)
            0:  vdd_fit     = value;
            1:  voc         = value;
            2:  rout        = value;
            3:  cout        = value;
            4:  cfly        = value;
            5:  fclk        = value;
            6:  iq          = value;
            7:  bounce_0    = value;
            8:  bounce_1ma  = value;
            9:  bounce_tau  = value;
            10: ring_period = value;
            11: ripple_1ma  = value;
            12: iq_standby  = value;
            default: $fatal(1, "kordo_model: no parameter slot %0d", index);
        endcase
    endtask

    function automatic string name_of(input int index);
        case (index)
            0:  return "vdd_fit";
            1:  return "voc";
            2:  return "rout";
            3:  return "cout";
            4:  return "cfly";
            5:  return "fclk";
            6:  return "iq";
            7:  return "bounce_0";
            8:  return "bounce_1ma";
            9:  return "bounce_tau";
            10: return "ring_period";
            11: return "ripple_1ma";
            12: return "iq_standby";
            default: return "?";
        endcase
    endfunction

    task automatic read_parameters;
        string path, line, word, name;
        // verilator lint_off UNUSEDSIGNAL
        string rest;
        // verilator lint_on UNUSEDSIGNAL
        real value;
        int handle, fields, index, number;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "kordo_model: no +parameters=FILE given");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "kordo_model: cannot open parameter file %s", path);

        number = 0;
        seen = '0;
        while ($fgets(line, handle) != 0) begin
            number++;
            if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#")
                continue;

            // A third field means trailing text after the number.
            fields = $sscanf(line, "%s = %f %s", name, value, rest);
            if (fields != 2)
                $fatal(1, "kordo_model: %s line %0d is not 'name = number': %s",
                       path, number, line);
            index = slot(name);
            if (index < 0)
                $fatal(1, "kordo_model: %s line %0d: unknown parameter %s",
                       path, number, name);
            if (seen[index])
                $fatal(1, "kordo_model: %s line %0d: %s given twice",
                       path, number, name);
            seen[index] = 1'b1;
            store(index, value);
        end
        $fclose(handle);

        for (int i = 0; i < COUNT; i++)
            if (!seen[i])
                $fatal(1, "kordo_model: %s has no value for %s", path, name_of(i));

        if (rout <= 0.0 || cout <= 0.0 || cfly <= 0.0 || fclk <= 0.0 || bounce_tau <= 0.0
                || ring_period <= 0.0 || vdd_fit <= 0.0 || voc <= 0.0)
            $fatal(1, "kordo_model: %s: vdd_fit, voc, rout, cout, cfly, fclk, bounce_tau and ring_period must be positive", path);
        if (iq < 0.0 || iq_standby < 0.0 || ripple_1ma < 0.0 || bounce_0 < 0.0 || bounce_1ma < 0.0)
            $fatal(1, "kordo_model: %s: iq, iq_standby, ripple and bounce must not be negative", path);

        // The flying capacitor that is pumping stays on VOUT through its
        // half cycle, so VOUT moves with it.
        half_period = 1.0 / (2.0 * fclk);
        capacitance = cout + cfly;

        // A flying capacitor shares no more than C_fly per volt of VOUT
        // error in a half period, so the recovery is never faster than
        // its slow-switching resistance allows, whatever R_out.
        dynamic_resistance = (rout > half_period / cfly) ? rout : half_period / cfly;

        // Charge is delivered at a constant rate over a window at the start
        // of each half cycle, sized so that the ripple at 1 mA is ripple_1ma.
        window = half_period - capacitance * ripple_1ma / 1e-3;
        if (window <= 0.0)
            $fatal(1, "kordo_model: %s: a ripple of %g V at 1 mA needs more than half a clock period of %g F to discharge",
                   path, ripple_1ma, capacitance);
    endtask

    // ------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------
    function automatic real open_circuit(input real supply);
        return voc + 2.0 * (supply - vdd_fit);
    endfunction

    function automatic real bounce(input real current);
        return bounce_0 + (bounce_1ma - bounce_0) * current / 1e-3;
    endfunction

    // VOUT at a clock edge at steady state, half the ripple below the
    // half cycle's mean
    function automatic real edge_value(input real supply, input real current);
        return open_circuit(supply) - rout * current - 0.5 * ripple_1ma * current / 1e-3;
    endfunction

    // Integrates (C_out + C_fly) dVOUT/dt = i_pump - I_load up to now,
    // exactly for the piecewise constant pump current.
    task automatic advance(input real now);
        real t, stop, current;
        t = last_time;
        while (t < now) begin
            if (t < delivery_end) begin
                stop = (now < delivery_end) ? now : delivery_end;
                current = pump_current;
            end else begin
                stop = now;
                current = 0.0;
            end
            VOUT = VOUT + (current - load) * (stop - t) / capacitance;
            t = stop;
        end
        last_time = now;
    endtask

    // Each half cycle carries only the ring of its own edge, and a half
    // cycle in standby has none.
    task automatic drive_outputs(input real now);
        real since;
        I_IN = (pumping ? iq : iq_standby) + ((now < delivery_end) ? 2.0 * pump_current : 0.0);
        if (!pumping || edge_time < 0.0) begin
            VDD_DEVIATION = 0.0;
        end else begin
            since = now - edge_time;
            VDD_DEVIATION = -bounce(edge_load) * $exp(-since / bounce_tau)
                            * $cos(2.0 * PI * since / ring_period);
        end
    endtask

    // At each clock edge the charge for the coming half cycle is the
    // load's charge over a half period plus the charge that the dynamic
    // resistance passes in that time from VOUT's error at the edge. At
    // steady state the error is nil, so the mean is V_oc - R_out I_load,
    // and an error shrinks by 1 - 1 / (2 f R_dyn (C_out + C_fly)) each
    // half period. A CLK edge that the clock gate holds back delivers
    // nothing, so VOUT falls by its load alone on C_out + C_fly.
    task automatic clock_edge(input real now, input bit gated);
        real charge;
        advance(now);
        pumping = gated;
        if (pumping) begin
            charge = half_period * (load + (edge_value(VDD, load) - VOUT) / dynamic_resistance);
            pump_current = charge / window;
            delivery_end = now + window;
            edge_time = now;
            edge_load = load;
        end
        drive_outputs(now);
    endtask

    // ------------------------------------------------------------------
    // Processes
    // ------------------------------------------------------------------
    initial begin
        VOUT          = 0.0;
        I_IN          = 0.0;
        VDD_DEVIATION = 0.0;
        pump_current  = 0.0;
        delivery_end  = 0.0;
        edge_time     = -1.0;
        edge_load     = 0.0;
        read_parameters();
        loaded = 1;

        // start pumped, at the open-circuit voltage of the supply given,
        // with the clock gate open as in the transistor benches
        wait (VDD > 0.0);
        VOUT = open_circuit(VDD);
        load = I_LOAD;
        gate_open = 1;
        pumping = 1;
        last_time = $realtime * 1e-9;
        running = 1;
    end

    // clock gate
    // The falling edge that takes EN low still ends a gated high phase,
    // so its half cycle is pumped. After the edge that takes EN high the
    // pump restarts at the next rising edge.
    always @(posedge CLK or negedge CLK)
        if (running) begin
            clock_edge($realtime * 1e-9, gate_open);
            if (!CLK) gate_open <= EN;
        end

    always @(I_LOAD)
        if (running) begin
            advance($realtime * 1e-9);
            load = I_LOAD;
        end

    always #(STEP_NS)
        if (running) begin
            advance($realtime * 1e-9);
            drive_outputs($realtime * 1e-9);
        end

endmodule
