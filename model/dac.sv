// Binary current DAC: an intercept plus the measured weight of every leg that is on. The legs are
// measured about the loaded code, so the model is exact there and at every code one bit away.
`timescale 1ps/1fs

module dac #(
    parameter real ZERO_MA = 0.0,
    parameter real LEG0_MA = 0.175,
    parameter real LEG1_MA = 0.35,
    parameter real LEG2_MA = 0.7,
    parameter real LEG3_MA = 1.4,
    parameter real LEG4_MA = 2.8,
    parameter real LEG5_MA = 5.6,
    // the modulation DAC is forced to its full code in reset and idle; the bias DAC is not
    parameter bit FULL_IN_IDLE = 1'b0
) (
    input  logic [5:0] code,
    input  logic       idle,
    output real        current_ma
);

    real legs [6];
    logic [5:0] active;

    initial begin
        legs[0] = LEG0_MA;
        legs[1] = LEG1_MA;
        legs[2] = LEG2_MA;
        legs[3] = LEG3_MA;
        legs[4] = LEG4_MA;
        legs[5] = LEG5_MA;

        // parameters
        for (int bit_index = 0; bit_index < 6; bit_index++)
            assert (legs[bit_index] > 0.0)
                else $fatal(1, "dac: leg %0d weighs %g mA, so the DAC is not monotonic", bit_index, legs[bit_index]);

        // Each leg must outweigh all the legs below it, or the step onto it falls.
        for (int bit_index = 1; bit_index < 6; bit_index++) begin
            real lower;
            lower = 0.0;
            for (int below = 0; below < bit_index; below++) lower += legs[below];
            assert (legs[bit_index] > lower)
                else $fatal(1, "dac: leg %0d (%g mA) is lighter than the legs below it (%g mA)",
                            bit_index, legs[bit_index], lower);
        end
    end

    assign active = (FULL_IN_IDLE && idle) ? 6'b111111 : code;

    always @* begin
        current_ma = ZERO_MA;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (active[bit_index]) current_ma += legs[bit_index];
    end

    always @(current_ma)
        assert (current_ma >= 0.0) else $fatal(1, "dac: current %g mA is negative at code %0d", current_ma, active);

endmodule
