// Sumskew timed model

`timescale 1ps / 1fs

module sumskew #(
    parameter string PARAMETERS = "sumskew.params",
    parameter real   IBIAS_MIN  = 2.0e-6
) (
    input  var real        vdd,
    input  var real        vss,
    input  wire            \ref ,
    input  wire      [7:0] code,
    input  wire            range,
    input  wire            rst_n,
    input  var real        ibias,
    output logic           out
);

    localparam int ELEMENTS = 32;
    localparam int TAPS     = 17;
    localparam int PAIRS    = 16;

    // Parameters of one corner

    real vdd0;
    real kv;
    real t0 [2];
    real element [ELEMENTS];
    real tap_error [2][TAPS];
    real weight [2][2][TAPS];

    // Decoder
    logic [8:0]  sel_a, sel_a_n;
    logic [7:0]  sel_b, sel_b_n;
    logic        wide, wide_n;
    logic [15:0] pair_a, pair_a_n;

    decoder decoder (
        .clk(\ref ), .rst_n, .code, .range,
        .sel_a, .sel_a_n, .sel_b, .sel_b_n, .wide, .wide_n, .pair_a, .pair_a_n
    );

    // Read the parameters
    initial begin
        string path;
        if (!$value$plusargs("sumskew_parameters=%s", path))
            path = PARAMETERS;
        read_parameters(path);
    end

    task automatic read_parameters(input string path);
        int          file, count;
        logic [8*24-1:0] name;
        logic [8*200-1:0] rest;
        logic [10:0] seen;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sumskew: can't open the parameter file %s", path);
        seen = '0;
        while ($fscanf(file, "%s", name) == 1) begin
            if (first_character(name) == "#") begin
                count = $fgets(rest, file);
                continue;
            end
            case (name)
                "vdd0":              begin vdd0 = next_value(file, name);   seen[0] = 1'b1; end
                "kv_per_volt":       begin kv = next_value(file, name);     seen[1] = 1'b1; end
                "t0_fine_ps":        begin t0[0] = next_value(file, name);  seen[2] = 1'b1; end
                "t0_wide_ps":        begin t0[1] = next_value(file, name);  seen[3] = 1'b1; end
                "element_ps":        begin
                    for (int k = 0; k < ELEMENTS; k++) element[k] = next_value(file, name);
                    seen[4] = 1'b1;
                end
                "tap_error_fine_ps": begin
                    for (int k = 0; k < TAPS; k++) tap_error[0][k] = next_value(file, name);
                    seen[5] = 1'b1;
                end
                "tap_error_wide_ps": begin
                    for (int k = 0; k < TAPS; k++) tap_error[1][k] = next_value(file, name);
                    seen[6] = 1'b1;
                end
                "weight_fine_even":  begin
                    for (int f = 0; f < TAPS; f++) weight[0][0][f] = next_value(file, name);
                    seen[7] = 1'b1;
                end
                "weight_fine_odd":   begin
                    for (int f = 0; f < TAPS; f++) weight[0][1][f] = next_value(file, name);
                    seen[8] = 1'b1;
                end
                "weight_wide_even":  begin
                    for (int f = 0; f < TAPS; f++) weight[1][0][f] = next_value(file, name);
                    seen[9] = 1'b1;
                end
                "weight_wide_odd":   begin
                    for (int f = 0; f < TAPS; f++) weight[1][1][f] = next_value(file, name);
                    seen[10] = 1'b1;
                end
                default: $fatal(1, "sumskew: unknown parameter %0s in %s", name, path);
            endcase
        end
        $fclose(file);
        if (!(&seen))
            $fatal(1, "sumskew: %s lacks parameters (found mask %b)", path, seen);
    endtask

    function automatic logic [7:0] first_character(logic [8*24-1:0] word);
        for (int k = 23; k >= 0; k--)
            if (word[8*k +: 8] != 8'd0)
                return word[8*k +: 8];
        return 8'd0;
    endfunction

    function automatic real next_value(int file, logic [8*24-1:0] name);
        real value;
        if ($fscanf(file, "%f", value) != 1)
            $fatal(1, "sumskew: too few values for parameter %0s", name);
        return value;
    endfunction

    // Sum of element delays up to tap k
    function automatic real line_delay(int k, bit r);
        real sum = 0.0;
        for (int j = 0; j < k * (r + 1); j++)
            sum += element[j];
        return sum;
    endfunction

    // Tap that a one-hot select passes, or -1
    function automatic int selected(logic [8:0] select, int first);
        int tap = -1;
        for (int m = 0; m < 9; m++)
            if (select[m] === 1'b1)
                tap = (tap < 0) ? first + 2 * m : -2;
            else if (select[m] !== 1'b0)
                return -2;
        return tap;
    endfunction

    // Edge delay of the decoded code, in ps, or a negative value where there is none
    function automatic real delay_ps();
        int  tap_a, tap_b, early, late, f;
        bit  r;
        real w;
        tap_a = selected(sel_a, 0);
        tap_b = selected({1'b0, sel_b}, 1);
        if (tap_a < 0 || tap_b < 0 || (tap_a - tap_b != 1 && tap_b - tap_a != 1) || (^{wide, pair_a}) === 1'bx)
            return -1.0;
        r     = wide;
        early = (tap_a < tap_b) ? tap_a : tap_b;
        late  = early + 1;

        // Count the pairs on the late route
        f = 0;
        for (int j = 0; j < PAIRS; j++)
            f += (pair_a[j] == (late == tap_a));
        w = weight[r][early % 2][f];

        return (t0[r] + (1.0 - w) * (line_delay(early, r) + tap_error[r][early])
                      + w * (line_delay(late, r) + tap_error[r][late])) * (1.0 + kv * (vdd - vss - vdd0));
    endfunction

    // Place the rising edge, blanked while ref is low
    initial out = 1'b0;

    always @(posedge \ref ) begin : place
        real delay;
        delay = delay_ps();
        if (ibias < IBIAS_MIN)
            ;
        else if (delay < 0.0)
            out = 1'bx;
        else begin
            #(delay);
            if (\ref === 1'b1)
                out = 1'b1;
        end
    end

    always @(negedge \ref )
        out = 1'b0;

endmodule
