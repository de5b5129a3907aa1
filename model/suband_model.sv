// -----------------------------------------------------------------------------
// suband_model.sv -- real-number model of the Suband filter
// -----------------------------------------------------------------------------
//
//   vout = F(s) * H2(s) * H1(s) * vin
//   Hk(s) = gain_k w_k^2 / (s^2 + s w_k/q_k + w_k^2),   F(s) = gain_f / (1 + s/w_f)
//
// The pole frequency, Q and gain of each section and the followers' gain and
// pole are read for the pins' range and code from a table that the block
// simulations write (+suband_params=FILE, default suband_params.txt). One
// row a line:
//
//   bq1|bq2   wide|narrow  code  f0_hz    q  gain
//   follower  wide|narrow  code  pole_hz  gain

`timescale 1ns / 1fs

module suband_model #(
    parameter real STEP_NS = 0.1
) (
    input  real        vin,
    input  logic       rng,
    input  logic [3:0] trim,
    output real        vout
);

    // -------------------------------------------------------------------------
    // Parameter table, [range][code]
    // -------------------------------------------------------------------------

    real f0_1  [0:1][0:15];
    real q_1   [0:1][0:15];
    real gain_1[0:1][0:15];
    real f0_2  [0:1][0:15];
    real q_2   [0:1][0:15];
    real gain_2[0:1][0:15];
    real pole_f[0:1][0:15];
    real gain_f[0:1][0:15];
    bit  have  [0:2][0:1][0:15];

    task automatic load_table;
        string path, line, name, range_name;
        int    fd, fields, code, number, row_range;
        real   f0, q, gain;

        if (!$value$plusargs("suband_params=%s", path)) path = "suband_params.txt";
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "suband_model: cannot open %s", path);

        number = 0;
        while (!$feof(fd)) begin
            line = "";
            void'($fgets(line, fd));
            number++;
            fields = $sscanf(line, "%s", name);
            if (fields < 1 || name.substr(0, 0) == "#") continue;

            if (name == "follower") begin
                fields = $sscanf(line, "%s %s %d %f %f", name, range_name, code, f0, gain);
                if (fields != 5) $fatal(1, "suband_model: %s:%0d: follower row needs 5 fields", path, number);
                if (!(f0 >= 1.0e6 && f0 <= 1.0e10))
                    $fatal(1, "suband_model: %s:%0d: follower pole %g Hz out of 1 MHz..10 GHz", path, number, f0);
            end else begin
                fields = $sscanf(line, "%s %s %d %f %f %f", name, range_name, code, f0, q, gain);
                if (fields != 6) $fatal(1, "suband_model: %s:%0d: section row needs 6 fields", path, number);
                if (!(f0 >= 1.0e5 && f0 <= 1.0e9))
                    $fatal(1, "suband_model: %s:%0d: pole frequency %g Hz out of 100 kHz..1 GHz", path, number, f0);
                if (!(q >= 0.1 && q <= 20.0))
                    $fatal(1, "suband_model: %s:%0d: Q %g out of 0.1..20", path, number, q);
            end
            if (!(gain > 0.0 && gain < 10.0))
                $fatal(1, "suband_model: %s:%0d: gain %g out of 0..10", path, number, gain);

            if (range_name == "wide") row_range = 0;
            else if (range_name == "narrow") row_range = 1;
            else $fatal(1, "suband_model: %s:%0d: range %s is neither wide nor narrow", path, number, range_name);
            if (code < 0 || code > 15) $fatal(1, "suband_model: %s:%0d: code %0d out of 0..15", path, number, code);

            if (name == "bq1") begin
                f0_1[row_range][code] = f0;  q_1[row_range][code] = q;  gain_1[row_range][code] = gain;
                have[0][row_range][code] = 1;
            end else if (name == "bq2") begin
                f0_2[row_range][code] = f0;  q_2[row_range][code] = q;  gain_2[row_range][code] = gain;
                have[1][row_range][code] = 1;
            end else if (name == "follower") begin
                pole_f[row_range][code] = f0;  gain_f[row_range][code] = gain;
                have[2][row_range][code] = 1;
            end else begin
                $fatal(1, "suband_model: %s:%0d: unknown block %s", path, number, name);
            end
        end
        $fclose(fd);
    endtask

    // -------------------------------------------------------------------------
    // Values at the pins
    // -------------------------------------------------------------------------

    real f0_bq1 = 1.0e7, q_bq1 = 0.5, gain_bq1 = 1.0;
    real f0_bq2 = 1.0e7, q_bq2 = 0.5, gain_bq2 = 1.0;
    real pole_follower = 1.0e9, gain_follower = 1.0;
    bit  loaded = 0;

    task automatic select;
        int row_range;

        if ($isunknown(rng) || $isunknown(trim)) $fatal(1, "suband_model: range or trim pin is unknown");
        row_range = rng ? 1 : 0;
        for (int block = 0; block < 3; block++)
            if (!have[block][row_range][trim])
                $fatal(1, "suband_model: no %s row for range %s code %0d",
                       block == 0 ? "bq1" : block == 1 ? "bq2" : "follower", rng ? "narrow" : "wide", trim);

        f0_bq1 = f0_1[row_range][trim];  q_bq1 = q_1[row_range][trim];  gain_bq1 = gain_1[row_range][trim];
        f0_bq2 = f0_2[row_range][trim];  q_bq2 = q_2[row_range][trim];  gain_bq2 = gain_2[row_range][trim];
        pole_follower = pole_f[row_range][trim];  gain_follower = gain_f[row_range][trim];
    endtask

    // The pins must be set at time 0; they are first read a quarter step
    // later, before the first sample.
    initial begin
        load_table();
        #(STEP_NS / 4);
        select();
        loaded = 1;
    end

    // Range and trim are static pins; a change takes the new row at once.
    always @(rng, trim) if (loaded) select();

    // -------------------------------------------------------------------------
    // Sections and follower
    // -------------------------------------------------------------------------

    real mid1, mid2;

    biquad   #(.STEP_NS(STEP_NS)) section1 (.vin(vin),  .f0(f0_bq1), .q(q_bq1), .gain(gain_bq1), .vout(mid1));
    biquad   #(.STEP_NS(STEP_NS)) section2 (.vin(mid1), .f0(f0_bq2), .q(q_bq2), .gain(gain_bq2), .vout(mid2));
    follower #(.STEP_NS(STEP_NS)) buffer   (.vin(mid2), .f_pole(pole_follower), .gain(gain_follower), .vout(vout));

endmodule
