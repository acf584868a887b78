// Loop-gain code

`timescale 1ns / 1ps

module ctrl_gain_code (
    input  logic signed [14:0] difference,
    output logic        [4:0]  code,
    output logic               clamped
);

    // Largest difference for each code, floor(54.613 * 1.044^(16.5 - code)), with code 0 and 32 as the clamp edges
    function automatic int limit(input int index);
        case (index)
            0:  limit = 111;
            1:  limit = 106;
            2:  limit = 101;
            3:  limit = 97;
            4:  limit = 93;
            5:  limit = 89;
            6:  limit = 85;
            7:  limit = 82;
            8:  limit = 78;
            9:  limit = 75;
            10: limit = 72;
            11: limit = 69;
            12: limit = 66;
            13: limit = 63;
            14: limit = 60;
            15: limit = 58;
            16: limit = 55;
            17: limit = 53;
            18: limit = 51;
            19: limit = 49;
            20: limit = 46;
            21: limit = 44;
            22: limit = 43;
            23: limit = 41;
            24: limit = 39;
            25: limit = 37;
            26: limit = 36;
            27: limit = 34;
            28: limit = 33;
            29: limit = 31;
            30: limit = 30;
            31: limit = 29;
            default: limit = 28;
        endcase
    endfunction

    // Walk the ladder; the limits fall with the code, so the last one met wins
    always_comb begin
        code = 5'd0;
        for (int index = 1; index <= 31; index++)
            if (int'(difference) <= limit(index))
                code = 5'(index);
        clamped = int'(difference) > limit(0) || int'(difference) <= limit(32);
    end

endmodule
