// ----------------------------------------------------------------------------
// channel_model.sv    real-number model of the Wenra channel
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The parameters come from block runs at one corner, written by the model
// bench as "name value" lines; the file is named by +model_params=PATH.
module channel_model #(
    parameter real STEP_NS = 0.02
) (
    input  real  pd,
    input  real  vth,
    input  real  vtl,
    input  real  vcm,
    input  real  vref_out,
    input  logic az,
    input  logic ref_en,
    input  logic fb,
    input  logic col,
    input  logic pix_sel,
    input  logic rep_sel,
    input  logic lvl_hi,
    input  logic lvl_lo,
    input  logic g2,
    output real  column,
    output real  out
);

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    real follower_ref_v;          // photodiode level of the expansion
    real follower_col_v;          // column level there
    real follower_gain;           // dVcol/dVpd there
    real follower_slope_per_v;    // change of that gain per volt (body effect)
    real charge_ratio;            // Cin/Cf
    real feedback_factor;         // beta of the transfer loop
    real charge_ratio_2x;         // Cin/Cf in 2x
    real feedback_factor_2x;
    real ota_gain_low_db;         // OTA DC gain at 0.3 V output
    real ota_gain_high_db;        // OTA DC gain at 0.8 V output
    real crossover_mhz;           // transfer loop
    real crossover_az_mhz;        // autozero loop
    real crossover_2x_mhz;        // transfer loop in 2x
    real crossover_az_2x_mhz;     // autozero loop in a 2x row
    real slew_rise_v_per_us;
    real slew_fall_v_per_us;
    real offset_mv;               // held output less the ideal, dark read
    real offset_2x_mv;

    localparam int COUNT = 18;

    // Index of the parameter set, -1 for an unknown name. Icarus compares
    // strings in if statements but not in case items.
    function automatic int set_parameter(string name, real value);
        if (name == "follower_ref_v")       begin follower_ref_v       = value; return 0;  end
        if (name == "follower_col_v")       begin follower_col_v       = value; return 1;  end
        if (name == "follower_gain")        begin follower_gain        = value; return 2;  end
        if (name == "follower_slope_per_v") begin follower_slope_per_v = value; return 3;  end
        if (name == "charge_ratio")         begin charge_ratio         = value; return 4;  end
        if (name == "feedback_factor")      begin feedback_factor      = value; return 5;  end
        if (name == "ota_gain_low_db")      begin ota_gain_low_db      = value; return 6;  end
        if (name == "ota_gain_high_db")     begin ota_gain_high_db     = value; return 7;  end
        if (name == "crossover_mhz")        begin crossover_mhz        = value; return 8;  end
        if (name == "crossover_az_mhz")     begin crossover_az_mhz     = value; return 9;  end
        if (name == "slew_rise_v_per_us")   begin slew_rise_v_per_us   = value; return 10; end
        if (name == "slew_fall_v_per_us")   begin slew_fall_v_per_us   = value; return 11; end
        if (name == "offset_mv")            begin offset_mv            = value; return 12; end
        if (name == "charge_ratio_2x")      begin charge_ratio_2x      = value; return 13; end
        if (name == "feedback_factor_2x")   begin feedback_factor_2x   = value; return 14; end
        if (name == "crossover_2x_mhz")     begin crossover_2x_mhz     = value; return 15; end
        if (name == "crossover_az_2x_mhz")  begin crossover_az_2x_mhz  = value; return 16; end
        if (name == "offset_2x_mv")         begin offset_2x_mv         = value; return 17; end
        return -1;
    endfunction

    // A missing file, an unknown name or a missing parameter stops the run.
    // Lines starting with # are comments.
    initial begin : load
        string path, name, rest;
        int    file, count, index, missing;
        bit    seen [COUNT];
        real   value;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "channel_model: no +model_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "channel_model: cannot read %s", path);
        foreach (seen[i]) seen[i] = 1'b0;

        while (!$feof(file)) begin
            count = $fscanf(file, "%s", name);
            if (count != 1) break;
            if (name.substr(0, 0) == "#") begin
                void'($fgets(rest, file));
            end else begin
                if ($fscanf(file, "%f", value) != 1)
                    $fatal(1, "channel_model: no value for %s in %s", name, path);
                index = set_parameter(name, value);
                if (index < 0)
                    $fatal(1, "channel_model: unknown parameter %s in %s", name, path);
                seen[index] = 1'b1;
            end
        end
        $fclose(file);

        missing = 0;
        foreach (seen[i]) if (!seen[i]) missing++;
        if (missing > 0)
            $fatal(1, "channel_model: %0d parameters missing from %s", missing, path);
    end

    // ------------------------------------------------------------------------
    // Column: source follower with body effect, column sink
    // ------------------------------------------------------------------------
    // Vcol = Vcol0 + g (Vpd - Vpd0) + k/2 (Vpd - Vpd0)^2. With neither row
    // select on, the sink pulls the column to ground.

    function automatic real follower(real gate);
        real delta = gate - follower_ref_v;
        return follower_col_v + follower_gain * delta + 0.5 * follower_slope_per_v * delta * delta;
    endfunction

    real replica_gate = 0.0;

    always @* begin
        if (lvl_hi)      replica_gate = vth;
        else if (lvl_lo) replica_gate = vtl;
    end

    always @* begin
        if (pix_sel)      column = follower(pd);
        else if (rep_sel) column = follower(replica_gate);
        else              column = 0.0;
    end

    // ------------------------------------------------------------------------
    // OTA
    // ------------------------------------------------------------------------
    // Gain in dB is taken as linear between the two ends of the output range.

    function automatic real ota_gain(real level);
        real share = (level - 0.3) / 0.5;
        if (share < 0.0) share = 0.0;
        if (share > 1.0) share = 1.0;
        return 10.0 ** ((ota_gain_low_db + share * (ota_gain_high_db - ota_gain_low_db)) / 20.0);
    endfunction

    function automatic real ota_gain_db();
        return (ota_gain_low_db < ota_gain_high_db) ? ota_gain_low_db : ota_gain_high_db;
    endfunction

    // ------------------------------------------------------------------------
    // Sampling stage
    // ------------------------------------------------------------------------
    // Charge on INN is frozen at the S_AZ break with INN at VCM, Cin's plate
    // at the column and Cf's plate at VREF_OUT. Once S_FB closes the loop,
    //
    //   Vout = (Vref - (Cin/Cf) (Vplate - Vplate0) + Voff + Vcm/(A beta)) / (1 + 1/(A beta))
    //
    // In a 2x row the switched half of Cf stays on VREF_OUT, so the same form
    // holds with the 2x ratio, beta and offset.

    real plate   = 0.0;
    real plate0  = 0.0;
    real cf_side = 0.0;
    real vref0   = 0.0;
    real target  = 0.0;
    real tau_ns  = 1.0;

    initial out = 0.0;

    always @(negedge az) begin
        plate0 = plate;
        vref0  = cf_side;
    end

    function automatic real transfer_target();
        real ratio  = g2 ? charge_ratio_2x : charge_ratio;
        real beta   = g2 ? feedback_factor_2x : feedback_factor;
        real offset = g2 ? offset_2x_mv : offset_mv;
        real loop   = ota_gain(out) * beta;
        return (vref0 - ratio * (plate - plate0) + offset * 1e-3 + vcm / loop)
               / (1.0 + 1.0 / loop);
    endfunction

    // ------------------------------------------------------------------------
    // Settling: first order at the loop's crossover, slew limited
    // ------------------------------------------------------------------------
    // With neither loop closed the OTA output is left where it was.

    always #(STEP_NS) begin
        real step, limit;

        if (col)    plate   = column;
        if (ref_en) cf_side = vref_out;

        if (az) begin
            target = vcm;
            tau_ns = 1e3 / (2.0 * 3.14159265358979 * (g2 ? crossover_az_2x_mhz : crossover_az_mhz));
        end else if (fb) begin
            target = transfer_target();
            tau_ns = 1e3 / (2.0 * 3.14159265358979 * (g2 ? crossover_2x_mhz : crossover_mhz));
        end else begin
            target = out;
        end

        step  = (target - out) * (1.0 - $exp(-STEP_NS / tau_ns));
        limit = ((step > 0.0) ? slew_rise_v_per_us : slew_fall_v_per_us) * STEP_NS * 1e-3;
        if (step > limit)  step = limit;
        if (step < -limit) step = -limit;
        out = out + step;
    end

endmodule
