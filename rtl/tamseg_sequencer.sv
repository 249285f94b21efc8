// Sequencer: calibration, then the segment search, then data, each phase with its time-out
module tamseg_sequencer (
    input  logic        clk8,
    input  logic        reset_n,
    input  logic        restart,
    input  logic        cal_period_tick,
    input  logic        cal_finished,
    input  logic        search_finished,
    input  logic [15:0] cal_timeout,
    input  logic [15:0] train_timeout,
    output logic        cal_start,
    output logic        search_start,
    output logic        cal_expired,
    output logic        search_expired,
    output logic        data_mode,
    output logic [1:0]  state
);

    localparam logic [1:0] STATE_START = 2'd0;
    localparam logic [1:0] STATE_CAL   = 2'd1;
    localparam logic [1:0] STATE_TRAIN = 2'd2;
    localparam logic [1:0] STATE_DATA  = 2'd3;

    // the training time-out counts units of 1024 clk8 cycles
    localparam int PRESCALE_BITS = 10;

    logic [15:0]              timer;
    logic [PRESCALE_BITS-1:0] prescale;

    assign data_mode = state == STATE_DATA;

    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) begin
            state          <= STATE_START;
            cal_start      <= 1'b0;
            search_start   <= 1'b0;
            cal_expired    <= 1'b0;
            search_expired <= 1'b0;
            timer          <= 16'd0;
            prescale       <= '0;
        end else begin
            cal_start      <= 1'b0;
            search_start   <= 1'b0;
            cal_expired    <= 1'b0;
            search_expired <= 1'b0;

            if (restart || state == STATE_START) begin
                state     <= STATE_CAL;
                cal_start <= 1'b1;
                timer     <= 16'd0;
            end else begin
                case (state)
                    STATE_CAL: begin
                        if (cal_finished) begin
                            state        <= STATE_TRAIN;
                            search_start <= 1'b1;
                            timer        <= 16'd0;
                            prescale     <= '0;
                        end else if (cal_period_tick) begin
                            timer       <= timer + 16'd1;
                            cal_expired <= timer + 16'd1 >= cal_timeout;
                        end
                    end

                    STATE_TRAIN: begin
                        if (search_finished) begin
                            state <= STATE_DATA;
                        end else begin
                            prescale <= prescale + 1'b1;
                            if (&prescale) begin
                                timer          <= timer + 16'd1;
                                search_expired <= timer + 16'd1 >= train_timeout;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
