// Decabo stage, real-number model

`timescale 1ns / 1ps

module decabo_stage #(
    parameter string PARAMETERS = "decabo_stage.params"
) (
    input  logic sample,
    input  logic noise_on,
    input  int   seed,
    input  real  vinp,
    input  real  vinn,
    input  real  slope_p,
    input  real  slope_n,
    output real  voutp,
    output real  voutn
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam int COUNT = 32;

    // parameters, read from the file at time zero
    real temp_k, cs, cf, rs, r_top, vcm;
    real ron[0:4];
    real cg[0:4];
    real static_error[1:5];
    real vos;
    real inv_gain[0:4];
    real beta;
    real tau, slew, t_amp;
    real amp_noise_v2;

    string names[COUNT] = '{
        "temp_k", "cs_f", "cf_f", "rs_ohm", "r_top_ohm", "vcm_v",
        "ron_0", "ron_1", "ron_2", "ron_3", "ron_4",
        "cg_0", "cg_1", "cg_2", "cg_3", "cg_4",
        "err_1", "err_2", "err_3", "err_4", "err_5", "vos_v",
        "inv_gain_0", "inv_gain_1", "inv_gain_2", "inv_gain_3", "inv_gain_4",
        "beta", "tau_s", "slew_v_per_s", "t_amp_s", "amp_noise_v2"
    };
    bit seen[COUNT];
    string source = PARAMETERS;

    function automatic void store(string name, real value);
        int index;
        index = -1;
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name) index = i;
        if (index < 0) $fatal(1, "decabo_stage: %s: unknown parameter '%s'", source, name);
        seen[index] = 1;
        case (index)
            0: temp_k = value;
            1: cs = value;
            2: cf = value;
            3: rs = value;
            4: r_top = value;
            5: vcm = value;
            6, 7, 8, 9, 10: ron[index - 6] = value;
            11, 12, 13, 14, 15: cg[index - 11] = value;
            16, 17, 18, 19, 20: static_error[index - 15] = value;
            21: vos = value;
            22, 23, 24, 25, 26: inv_gain[index - 22] = value;
            27: beta = value;
            28: tau = value;
            29: slew = value;
            30: t_amp = value;
            default: amp_noise_v2 = value;
        endcase
    endfunction

    // read the parameter file, +params=FILE or PARAMETERS
    // Every name must appear and the file must end with "end", so a truncated file stops here.
    initial begin
        int file, fields;
        string line, name;
        real value;
        bit ended;
        void'($value$plusargs("params=%s", source));
        file = $fopen(source, "r");
        if (file == 0) $fatal(1, "decabo_stage: cannot open parameter file %s", source);
        ended = 0;
        while (!$feof(file) && !ended) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields <= 0 || name.substr(0, 0) == "#") continue;
            if (name == "end") ended = 1;
            else if (fields != 2) $fatal(1, "decabo_stage: %s: no value in line '%s'", source, line);
            else store(name, value);
        end
        $fclose(file);
        if (!ended) $fatal(1, "decabo_stage: %s is truncated (no end line)", source);
        for (int i = 0; i < COUNT; i++)
            if (!seen[i]) $fatal(1, "decabo_stage: %s: parameter %s is missing", source, names[i]);
        if (temp_k <= 0 || cs <= 0 || cf <= 0 || beta <= 0 || tau <= 0 || slew <= 0 || t_amp <= 0)
            $fatal(1, "decabo_stage: %s: temp_k, cs_f, cf_f, beta, tau_s, slew_v_per_s and t_amp_s must be positive", source);
        if (amp_noise_v2 < 0) $fatal(1, "decabo_stage: %s: amp_noise_v2 is negative", source);
    end

    // unit normal draw, Box-Muller
    int state;
    bit seeded = 0;

    function automatic real uniform();
        int draw;
        draw = $random(state);
        return ($unsigned(draw) + 1.0) / 4294967297.0;
    endfunction

    function automatic real normal();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // gate on-resistance about the common mode
    function automatic real on_resistance(real v);
        real x;
        x = v - vcm;
        return ron[0] + x * (ron[1] + x * (ron[2] + x * (ron[3] + x * ron[4])));
    endfunction

    // capacitance that the side's two sampling gates add at the input
    function automatic real gate_capacitance(real v);
        real x;
        x = v - vcm;
        return cg[0] + x * (cg[1] + x * (cg[2] + x * (cg[3] + x * cg[4])));
    endfunction

    // sampling: each plate lags the input by its own RC
    // A quarter of the side's gate capacitance, the plate half of the plate's own gate, is
    // charged through that gate too.
    function automatic real sampled(real v, real slope);
        real lag_cs, lag_cf, gate;
        gate = gate_capacitance(v);
        lag_cs = rs * (cs + cf + gate) + on_resistance(v) * (cs + gate / 4.0) + r_top * (cs + cf);
        lag_cf = rs * (cs + cf + gate) + on_resistance(v) * (cf + gate / 4.0) + r_top * (cs + cf);
        return (cs * (v - lag_cs * slope) + cf * (v - lag_cf * slope)) / (cs + cf);
    endfunction

    // static error against the output
    function automatic real bow(real v);
        return v * (static_error[1] + v * (static_error[2] + v * (static_error[3]
               + v * (static_error[4] + v * static_error[5]))));
    endfunction

    // gain error from the open-loop gain A(vout)
    function automatic real gain_error(real v);
        return -v / beta * (inv_gain[0] + v * (inv_gain[1] + v * (inv_gain[2]
               + v * (inv_gain[3] + v * inv_gain[4]))));
    endfunction

    // slew, then settle, from the previous output
    function automatic real residue(real error);
        real linear_range, magnitude, t_slew, sign;
        linear_range = slew * tau;
        magnitude = (error < 0) ? -error : error;
        sign = (error < 0) ? -1.0 : 1.0;
        if (magnitude <= linear_range) return error * $exp(-t_amp / tau);
        t_slew = (magnitude - linear_range) / slew;
        if (t_slew >= t_amp) return sign * (magnitude - slew * t_amp);
        return sign * linear_range * $exp(-(t_amp - t_slew) / tau);
    endfunction

    real held = 0.0;

    always @(posedge sample) begin
        real sigma_ktc, vs_p, vs_n, ideal, target, vout;
        if (!seeded) begin
            state = seed;
            seeded = 1;
        end

        // sample, with kT/C on each side
        sigma_ktc = $sqrt(BOLTZMANN * temp_k / (cs + cf));
        vs_p = sampled(vinp, slope_p) + (noise_on ? sigma_ktc * normal() : 0.0);
        vs_n = sampled(vinn, slope_n) + (noise_on ? sigma_ktc * normal() : 0.0);

        // amplify
        ideal = (1.0 + cs / cf) * (vs_p - vs_n + vos);
        target = ideal + gain_error(ideal) + bow(ideal);
        vout = target - residue(target - held);

        // read, with the amplifier's noise
        vout = vout + (noise_on ? $sqrt(amp_noise_v2) * normal() : 0.0);
        held = vout;
        voutp <= vcm + vout / 2.0;
        voutn <= vcm - vout / 2.0;
    end

endmodule
