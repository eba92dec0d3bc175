// Junction current of the output stage through the far end: the zero-bit baseline plus the
// measured pulse response of every one sent. The pulse response is read from PULSE_FILE and is
// valid only at the codes it was taken at, which the modulation and bias currents must show.
`timescale 1ps/1fs

module outstage #(
    parameter string PULSE_FILE = "pulse.txt",
    parameter int    SPAN = 32,
    parameter int    STEPS = 50,
    parameter real   TOLERANCE_MA = 1e-3
) (
    input  logic sample_clk,
    input  logic line_bit,
    input  real  modulation_ma,
    input  real  bias_ma,
    output real  junction_ma
);

    real baseline_ma;
    real taken_modulation_ma;
    real taken_bias_ma;
    real pulse [SPAN * STEPS];
    logic [SPAN-1:0] history = '0;
    int phase = 0;

    // pulse file: baseline, modulation and bias of the run, then SPAN * STEPS samples, all in mA
    initial begin
        int file;
        int count;
        assert (SPAN >= 2) else $fatal(1, "outstage: SPAN %0d holds no tail", SPAN);
        assert (STEPS >= 2) else $fatal(1, "outstage: %0d steps a UI cannot show an edge", STEPS);

        file = $fopen(PULSE_FILE, "r");
        assert (file != 0) else $fatal(1, "outstage: cannot open %s", PULSE_FILE);
        count = $fscanf(file, "%f %f %f", baseline_ma, taken_modulation_ma, taken_bias_ma);
        assert (count == 3) else $fatal(1, "outstage: %s has no header line", PULSE_FILE);
        for (int index = 0; index < SPAN * STEPS; index++) begin
            count = $fscanf(file, "%f", pulse[index]);
            assert (count == 1)
                else $fatal(1, "outstage: %s ends after %0d of %0d samples", PULSE_FILE, index, SPAN * STEPS);
        end
        $fclose(file);
        assert (baseline_ma > 0.0) else $fatal(1, "outstage: baseline %g mA leaves the laser off", baseline_ma);
    end

    // A new line bit enters at the first step of each UI, where the codes are checked too.
    always @(posedge sample_clk) begin
        if (phase == 0) begin
            assert (modulation_ma - taken_modulation_ma < TOLERANCE_MA && taken_modulation_ma - modulation_ma < TOLERANCE_MA)
                else $fatal(1, "outstage: modulation %g mA, pulse taken at %g mA", modulation_ma, taken_modulation_ma);
            assert (bias_ma - taken_bias_ma < TOLERANCE_MA && taken_bias_ma - bias_ma < TOLERANCE_MA)
                else $fatal(1, "outstage: bias %g mA, pulse taken at %g mA", bias_ma, taken_bias_ma);
            history = {history[SPAN-2:0], line_bit};
        end
        junction_ma = baseline_ma;
        for (int age = 0; age < SPAN; age++)
            if (history[age]) junction_ma += pulse[age * STEPS + phase];
        assert (junction_ma > 0.0) else $fatal(1, "outstage: junction current %g mA at %0t", junction_ma, $time);
        phase = (phase + 1) % STEPS;
    end

endmodule
