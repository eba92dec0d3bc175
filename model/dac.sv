// Current DAC: the current at each code, from a table measured at the corner
`timescale 1ps/1fs

module dac #(
    parameter string TABLE = "",
    // the modulation DAC is forced to its full code in reset and idle; the bias DAC is not
    parameter bit FULL_IN_IDLE = 1'b0
) (
    input  logic [5:0] code,
    input  logic       idle,
    output real        current_ma
);

    real current_at [64];
    logic [5:0] active;

    // table: 64 currents in mA, code 0 first
    initial begin
        int file;
        int found;
        file = $fopen(TABLE, "r");
        assert (file != 0) else $fatal(1, "dac: cannot open the current table '%s'", TABLE);
        for (int index = 0; index < 64; index++) begin
            found = $fscanf(file, "%f", current_at[index]);
            assert (found == 1) else $fatal(1, "dac: '%s' holds %0d currents, not 64", TABLE, index);
        end
        $fclose(file);

        assert (current_at[0] >= 0.0) else $fatal(1, "dac: %g mA at code 0 is negative", current_at[0]);
        for (int index = 1; index < 64; index++)
            assert (current_at[index] > current_at[index - 1])
                else $fatal(1, "dac: %g mA at code %0d does not rise from %g mA", current_at[index], index,
                            current_at[index - 1]);
    end

    assign active = (FULL_IN_IDLE && idle) ? 6'b111111 : code;

    // current = table(code)
    always @(active) begin
        assert (!$isunknown(active)) else $fatal(1, "dac: unknown code at %0t", $time);
        current_ma = current_at[active];
    end

endmodule
