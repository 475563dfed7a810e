module lahra_correlator (
    input  logic        rx_clk,
    input  logic        rx_data,
    input  logic        rst_n,
    input  logic [31:0] id_code,
    input  logic [4:0]  max_errors,
    output logic        wake
);

    logic [31:0] shift;
    logic [31:0] shift_next;
    logic [5:0]  bits_seen;
    logic [5:0]  errors;
    logic        full_next;

    assign shift_next = {shift[30:0], rx_data};
    assign full_next = bits_seen >= 6'd31;

    // mismatch count of the word that this edge completes
    always_comb begin
        errors = '0;
        for (int i = 0; i < 32; i++)
            errors = errors + 6'(shift_next[i] ^ id_code[i]);
    end

    always_ff @(posedge rx_clk or negedge rst_n) begin
        if (!rst_n) begin
            shift <= '0;
            bits_seen <= '0;
            wake <= 1'b0;
        end else begin
            shift <= shift_next;
            if (bits_seen != 6'd32)
                bits_seen <= bits_seen + 6'd1;
            if (full_next && errors <= {1'b0, max_errors})
                wake <= 1'b1;
        end
    end

endmodule
