module edge_counter #(
    parameter int WIDTH = 16
) (
    input  logic             div,
    input  logic             reset_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next;

    assign next = count + 1'b1;

    // only differences of the count are used, so a reset released between divider edges does no harm
    always_ff @(posedge div or negedge reset_n) begin
        if (!reset_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= next;
            gray  <= next ^ (next >> 1);
        end
    end

endmodule
