module rapmix_seq #(
    parameter int unsigned HOLD = 64
) (
    input  logic       tck,
    input  logic       rst_n,
    input  logic       test,
    output logic       test_en,
    output logic       park_sel,
    output logic [1:0] mux,
    output logic       done
);

    typedef enum logic [2:0] {
        IDLE = 3'd0,
        COPY = 3'd1,
        A_P  = 3'd2,
        A_N  = 3'd3,
        B_P  = 3'd4,
        B_N  = 3'd5,
        DONE = 3'd6
    } step_t;

    localparam int unsigned COUNT_BITS = $clog2(HOLD);

    step_t                 step;
    logic [COUNT_BITS-1:0] count;
    step_t                 step_next;

    // step order
    always_comb begin
        unique case (step)
            IDLE:    step_next = COPY;
            COPY:    step_next = A_P;
            A_P:     step_next = A_N;
            A_N:     step_next = B_P;
            B_P:     step_next = B_N;
            B_N:     step_next = DONE;
            DONE:    step_next = DONE;
            default: step_next = IDLE;
        endcase
    end

    // test low holds the sequence at idle, so it restarts on the next test pulse
    always_ff @(posedge tck or negedge rst_n) begin
        if (!rst_n) begin
            step  <= IDLE;
            count <= '0;
        end else if (!test) begin
            step  <= IDLE;
            count <= '0;
        end else if (step == DONE) begin
            count <= '0;
        end else if (count == COUNT_BITS'(HOLD - 1) || step > DONE) begin
            step  <= step_next;
            count <= '0;
        end else begin
            count <= count + 1'b1;
        end
    end

    // output decode, gated by test; undefined codes read as idle
    always_comb begin
        test_en  = 1'b0;
        park_sel = 1'b0;
        mux      = 2'b00;
        done     = 1'b0;
        if (test) begin
            unique case (step)
                COPY: mux = 2'b11;
                A_P: begin
                    test_en = 1'b1;
                    mux     = 2'b01;
                end
                A_N: begin
                    test_en = 1'b1;
                    mux     = 2'b10;
                end
                B_P: begin
                    test_en  = 1'b1;
                    park_sel = 1'b1;
                    mux      = 2'b01;
                end
                B_N: begin
                    test_en  = 1'b1;
                    park_sel = 1'b1;
                    mux      = 2'b10;
                end
                DONE:    done = 1'b1;
                default: ;
            endcase
        end
    end

endmodule
