// ============================================================================
// simrot_model.sv  --  real-number model of the clock macro
// ============================================================================

`timescale 1ns / 1ps

module simrot_model (
    input  logic       enable,
    input  logic [6:0] code,
    output logic       clk
);

    // ------------------------------------------------------------------------
    // Block parameters of one corner
    // ------------------------------------------------------------------------
    // Read at time zero from the file named by +model_params=PATH, written by
    // the model bench from block runs at that corner.

    real vdd;             // supply, V
    real ratio;           // VREF / VDD of divider_ref
    real c;               // CA + CB, F
    real cq;              // charge on VC that the flip keeps, as capacitance, F
    real v0;              // VC just after a flip, V
    real td_rise;         // comparator delay at the trip that ends P1, s
    real td_fall;         // comparator delay at the trip that ends P2, s
    real vos;             // input offset, P1 trips at VREF + VOS and P2 at VREF - VOS, V
    real t_ready;         // enable to the release of the first ramp, s
    real rref [0:127];    // RREF at each code, ohm

    bit ready_to_run = 1'b0;

    task automatic load_parameters(input string path);
        integer     fd;
        integer     fields;
        integer     index;
        integer     rows;
        real        value;
        string      key;
        bit [127:0] have_rref;
        bit [8:0]   have;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "simrot_model: cannot open %s", path);
        have_rref = '0;
        have      = '0;
        rows      = 0;

        while (!$feof(fd)) begin
            fields = $fscanf(fd, "%s", key);
            if (fields != 1) break;
            if (key.substr(0, 0) == "#") begin
                void'($fgets(key, fd));
                continue;
            end
            if (key == "rref_ohm") begin
                fields = $fscanf(fd, "%d %f", index, value);
                if (fields != 2 || index < 0 || index > 127)
                    $fatal(1, "simrot_model: bad rref_ohm line in %s", path);
                rref[index]      = value;
                have_rref[index] = 1'b1;
            end else begin
                fields = $fscanf(fd, "%f", value);
                if (fields != 1) $fatal(1, "simrot_model: no value for %s in %s", key, path);
                if      (key == "vdd_v")     begin vdd     = value; have[0] = 1'b1; end
                else if (key == "ratio")     begin ratio   = value; have[1] = 1'b1; end
                else if (key == "c_f")       begin c       = value; have[2] = 1'b1; end
                else if (key == "cq_f")      begin cq      = value; have[3] = 1'b1; end
                else if (key == "v0_v")      begin v0      = value; have[4] = 1'b1; end
                else if (key == "td_rise_s") begin td_rise = value; have[5] = 1'b1; end
                else if (key == "td_fall_s") begin td_fall = value; have[6] = 1'b1; end
                else if (key == "vos_v")     begin vos     = value; have[7] = 1'b1; end
                else if (key == "t_ready_s") begin t_ready = value; have[8] = 1'b1; end
                else $fatal(1, "simrot_model: unknown parameter %s in %s", key, path);
            end
            rows = rows + 1;
        end
        $fclose(fd);

        if (!(&have))      $fatal(1, "simrot_model: %s lacks a parameter (found %b)", path, have);
        if (!(&have_rref)) $fatal(1, "simrot_model: %s lacks RREF at some code", path);
        for (int k = 0; k < 128; k++)
            if (!(rref[k] > 0.0)) $fatal(1, "simrot_model: RREF at code %0d is not positive", k);
        if (!(vdd > 0.0) || !(ratio > 0.0) || !(ratio < 1.0) || !(c > 0.0) || cq < 0.0
            || v0 < 0.0 || !(v0 < ratio * vdd - vos) || !(ratio * vdd + vos < vdd))
            $fatal(1, "simrot_model: parameters of %s out of range", path);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "simrot_model: no +model_params=PATH");
        load_parameters(path);
        ready_to_run = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Half-cycle
    // ------------------------------------------------------------------------

    function automatic real vref();
        return ratio * vdd;
    endfunction

    function automatic real trip_level(input bit phase2);
        return phase2 ? vref() - vos : vref() + vos;
    endfunction

    function automatic real delay(input bit phase2);
        return phase2 ? td_fall : td_rise;
    endfunction

    // t = RREF (C + Cq) ln((VDD - V0) / (VDD - VREF -/+ VOS)) + td
    function automatic real half_period(input int code_value, input bit phase2);
        return rref[code_value] * (c + cq) * $ln((vdd - v0) / (vdd - trip_level(phase2)))
               + delay(phase2);
    endfunction

    function automatic real period(input int code_value);
        return half_period(code_value, 1'b0) + half_period(code_value, 1'b1);
    endfunction

    function automatic real frequency(input int code_value);
        return 1.0 / period(code_value);
    endfunction

    // ------------------------------------------------------------------------
    // Oscillator
    // ------------------------------------------------------------------------
    // The ramp of VC restarts from its present voltage whenever the code
    // changes, so a code written mid-half-cycle acts as on the macro. EN low
    // stops the macro at once in P1 and at the end of a running P2.

    bit  phase2;
    bit  tripped;
    real v_start;
    real t_start;
    real tau;
    real t_ramp;

    initial clk = 1'b0;

    always begin
        wait (ready_to_run && enable === 1'b1);
        #(t_ready * 1e9);
        phase2  = 1'b0;
        v_start = v0;

        while (enable === 1'b1 || phase2) begin
            wait (!$isunknown(code));
            tau     = rref[code] * (c + cq);
            t_ramp  = tau * $ln((vdd - v_start) / (vdd - trip_level(phase2)));
            t_start = $realtime;
            tripped = 1'b0;

            fork : ramp
                begin
                    #(t_ramp * 1e9);
                    tripped = 1'b1;
                    disable ramp;
                end
                begin
                    @(code);
                    disable ramp;
                end
                if (!phase2) begin
                    @(negedge enable);
                    disable ramp;
                end
            join

            if (tripped) begin
                #(delay(phase2) * 1e9);
                phase2  = !phase2;
                clk     = phase2;
                v_start = v0;
            end else begin
                v_start = vdd - (vdd - v_start) * $exp(-($realtime - t_start) * 1e-9 / tau);
            end

            if (!phase2 && enable !== 1'b1) break;
        end

        clk = 1'b0;
        wait (enable !== 1'b1);
    end

endmodule
