// -----------------------------------------------------------------------------
// suband_tb.sv -- impulse and step runs of the Suband model
// -----------------------------------------------------------------------------
//
// Plusargs: +stimulus=impulse|step, +samples=N, +range=0|1, +code=0..15,
// +out=FILE, and the model's +suband_params=FILE. The input changes half a
// step after the model samples it, so the two never race.

`timescale 1ns / 1fs

module suband_tb;

    localparam real STEP_NS = 0.1;

    real        vin = 0.0;
    real        vout;
    logic       rng;
    logic [3:0] trim;

    suband_model #(.STEP_NS(STEP_NS)) dut (.vin(vin), .rng(rng), .trim(trim), .vout(vout));

    string stimulus, out_path;
    int    samples, range_pin, code, fd;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "suband_tb: +stimulus= missing");
        if (!$value$plusargs("samples=%d", samples) || samples < 16) $fatal(1, "suband_tb: +samples= missing or under 16");
        if (!$value$plusargs("range=%d", range_pin) || range_pin < 0 || range_pin > 1) $fatal(1, "suband_tb: +range= must be 0 or 1");
        if (!$value$plusargs("code=%d", code) || code < 0 || code > 15) $fatal(1, "suband_tb: +code= must be 0..15");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "suband_tb: +out= missing");
        if (stimulus != "impulse" && stimulus != "step") $fatal(1, "suband_tb: unknown stimulus %s", stimulus);

        rng  = range_pin[0];
        trim = code[3:0];
        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "suband_tb: cannot write %s", out_path);
        $fdisplay(fd, "# step_s %.6e", STEP_NS * 1.0e-9);

        // unit sample or unit step, first seen by the model at t = T
        #(STEP_NS / 2);
        vin = 1.0;
        #(STEP_NS);
        if (stimulus == "impulse") vin = 0.0;

        // one output sample a step, read half a step after the model's update
        for (int n = 0; n < samples; n++) begin
            $fdisplay(fd, "%.12e", vout);
            #(STEP_NS);
        end
        $fdisplay(fd, "# end");
        $fclose(fd);
        $finish;
    end

endmodule
