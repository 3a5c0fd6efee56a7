// Decabo model testbench

`timescale 1ns / 1ps

module decabo_tb;

    localparam real PI = 3.141592653589793;
    localparam real SAMPLE_RATE = 10.0e6;
    localparam real SAMPLE_AT = 49.0e-9;
    localparam real VCM = 0.9;

    string parameters, output_file, stimulus;
    int samples, skip, cycles, noise, seed;
    real amplitude, dc;
    bit use_dc;

    logic sample = 0;
    logic noise_on = 0;
    int seed_value = 1;
    real vinp = VCM, vinn = VCM, slope_p = 0.0, slope_n = 0.0;
    real voutp, voutn;

    // the model takes its parameter file from +params=FILE
    decabo_stage dut (
        .sample(sample), .noise_on(noise_on), .seed(seed_value),
        .vinp(vinp), .vinn(vinn), .slope_p(slope_p), .slope_n(slope_n),
        .voutp(voutp), .voutn(voutn)
    );

    task automatic convert(input real p, input real n, input real dp, input real dn);
        vinp = p;
        vinn = n;
        slope_p = dp;
        slope_n = dn;
        #50 sample = 1;
        #50 sample = 0;
    endtask

    initial begin
        int out, source, fields, k;
        real p, n, dp, dn, t, omega;
        string line;

        // read the run's options
        if (!$value$plusargs("out=%s", output_file)) $fatal(1, "decabo_tb: no +out=FILE");
        if (!$value$plusargs("samples=%d", samples)) samples = 64;
        if (!$value$plusargs("skip=%d", skip)) skip = 0;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 7;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.4;
        if (!$value$plusargs("noise=%d", noise)) noise = 0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        use_dc = $value$plusargs("dc=%f", dc);
        noise_on = (noise != 0);
        seed_value = seed;

        out = $fopen(output_file, "w");
        if (out == 0) $fatal(1, "decabo_tb: cannot write %s", output_file);

        // inputs from a file, one sample a line: vinp vinn slope_p slope_n
        if ($value$plusargs("stimulus=%s", stimulus)) begin
            source = $fopen(stimulus, "r");
            if (source == 0) $fatal(1, "decabo_tb: cannot open stimulus %s", stimulus);
            k = 0;
            while ($fgets(line, source) != 0) begin
                fields = $sscanf(line, "%f %f %f %f", p, n, dp, dn);
                if (fields != 4) $fatal(1, "decabo_tb: %s: bad line '%s'", stimulus, line);
                convert(p, n, dp, dn);
                $fdisplay(out, "%.17g %.17g", p - n, voutp - voutn);
                k++;
            end
            $fclose(source);
            if (k == 0) $fatal(1, "decabo_tb: %s holds no samples", stimulus);
        end

        // DC or coherent sine, sampled 49 ns into each 100 ns period
        else begin
            $display("decabo_tb: %0d samples after %0d, %s, noise %0d, seed %0d", samples, skip,
                     use_dc ? "dc" : "sine", noise, seed);
            omega = 2.0 * PI * cycles * SAMPLE_RATE / samples;
            for (k = 0; k < skip + samples; k++) begin
                t = k / SAMPLE_RATE + SAMPLE_AT;
                if (use_dc) convert(VCM + dc / 2.0, VCM - dc / 2.0, 0.0, 0.0);
                else convert(VCM + amplitude / 2.0 * $sin(omega * t),
                             VCM - amplitude / 2.0 * $sin(omega * t),
                             amplitude / 2.0 * omega * $cos(omega * t),
                             -amplitude / 2.0 * omega * $cos(omega * t));
                if (k >= skip) $fdisplay(out, "%.17g %.17g", vinp - vinn, voutp - voutn);
            end
        end
        $fclose(out);
        $finish;
    end

endmodule
