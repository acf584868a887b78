// Loop-gain code

`timescale 1ns / 1ps

module ctrl_gain_code (
    input  logic signed [14:0] difference,
    input  logic               wide,
    output logic        [4:0]  code,
    output logic               clamped
);

    // Largest scaled difference for each code, floor(163.84 * 1.044^(16.5 - code)), with code 0 and 32 as the
    // clamp edges. A 200 MHz/V oscillator gives 163.84 on either span at any supply.
    function automatic int limit(input int index);
        case (index)
            0:  limit = 333;
            1:  limit = 319;
            2:  limit = 305;
            3:  limit = 293;
            4:  limit = 280;
            5:  limit = 268;
            6:  limit = 257;
            7:  limit = 246;
            8:  limit = 236;
            9:  limit = 226;
            10: limit = 216;
            11: limit = 207;
            12: limit = 198;
            13: limit = 190;
            14: limit = 182;
            15: limit = 174;
            16: limit = 167;
            17: limit = 160;
            18: limit = 153;
            19: limit = 147;
            20: limit = 140;
            21: limit = 134;
            22: limit = 129;
            23: limit = 123;
            24: limit = 118;
            25: limit = 113;
            26: limit = 108;
            27: limit = 104;
            28: limit = 99;
            29: limit = 95;
            30: limit = 91;
            31: limit = 87;
            default: limit = 84;
        endcase
    endfunction

    // Scale to twelve times the difference a twenty-fourth of vdd: the 0.15 V spans (wide) by 4, the 0.1 V by 6
    int scaled;
    assign scaled = wide ? 4 * int'(difference) : 6 * int'(difference);

    // Walk the ladder; the limits fall with the code, so the last one met wins
    always_comb begin
        code = 5'd0;
        for (int index = 1; index <= 31; index++)
            if (scaled <= limit(index))
                code = 5'(index);
        clamped = scaled > limit(0) || scaled <= limit(32);
    end

endmodule
