// Register file on a plain synchronous port: writes on the clock edge, read data one cycle later
module tamseg_registers (
    input  logic        clk8,
    input  logic        reset_n,
    input  logic        write,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,

    // read-only fields
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        train_done,
    input  logic        train_fail,
    input  logic        cal_timed_out,
    input  logic        train_timed_out,
    input  logic        climbing,
    input  logic [1:0]  state,
    input  logic [4:0]  pu_code,
    input  logic [1:0]  pre_count,
    input  logic [2:0]  post_count,
    input  logic [15:0] accepted_count,
    input  logic [7:0]  best_errors,
    input  logic [7:0]  best_monitor,

    // settings
    output logic        restart,
    output logic        cal_clock_off,
    output logic [15:0] cal_timeout,
    output logic [15:0] train_timeout,
    output logic [15:0] report_lag,
    output logic [1:0]  start_pre,
    output logic [2:0]  start_post,
    output logic [7:0]  monitor_threshold
);

    localparam logic [3:0] ADDRESS_CONTROL       = 4'h0;
    localparam logic [3:0] ADDRESS_STATUS        = 4'h1;
    localparam logic [3:0] ADDRESS_CODES         = 4'h2;
    localparam logic [3:0] ADDRESS_CAL_TIMEOUT   = 4'h3;
    localparam logic [3:0] ADDRESS_TRAIN_TIMEOUT = 4'h4;
    localparam logic [3:0] ADDRESS_REPORT_LAG    = 4'h5;
    localparam logic [3:0] ADDRESS_START         = 4'h6;
    localparam logic [3:0] ADDRESS_REPORTS       = 4'h7;
    localparam logic [3:0] ADDRESS_BEST_ERRORS   = 4'h8;
    localparam logic [3:0] ADDRESS_THRESHOLD     = 4'h9;
    localparam logic [3:0] ADDRESS_BEST_MONITOR  = 4'ha;

    // reset values
    localparam logic [15:0] CAL_TIMEOUT_RESET   = 16'd96;
    localparam logic [15:0] TRAIN_TIMEOUT_RESET = 16'd16;
    localparam logic [15:0] REPORT_LAG_RESET    = 16'd64;

    // The climb can end on an allocation whose model eye at 1e-12 is closed only where that
    // allocation's noise-free monitor is at most 21 mV (python -m model.allocations with
    // --threshold-survey over the three characterisations and channels of 0.5 to 1.8 times the
    // 14 dB length; the highest is at fast, 21.4 dB, pre 0, post 4), and with 2 mV rms of noise
    // no window in 3,000 read more than 2 mV above that, so 25 mV keeps every success open.
    localparam logic [7:0]  THRESHOLD_RESET     = 8'd25;

    // writes
    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) begin
            restart       <= 1'b0;
            cal_clock_off <= 1'b0;
            cal_timeout   <= CAL_TIMEOUT_RESET;
            train_timeout <= TRAIN_TIMEOUT_RESET;
            report_lag    <= REPORT_LAG_RESET;
            start_pre     <= 2'd0;
            start_post    <= 3'd0;
            monitor_threshold <= THRESHOLD_RESET;
        end else begin
            restart <= write && address == ADDRESS_CONTROL && write_data[0];
            if (write) begin
                case (address)
                    ADDRESS_CONTROL:       cal_clock_off <= write_data[1];
                    ADDRESS_CAL_TIMEOUT:   cal_timeout   <= write_data;
                    ADDRESS_TRAIN_TIMEOUT: train_timeout <= write_data;
                    ADDRESS_REPORT_LAG:    report_lag    <= write_data;
                    ADDRESS_START: begin
                        start_pre  <= write_data[1:0];
                        start_post <= write_data[6:4];
                    end
                    ADDRESS_THRESHOLD:     monitor_threshold <= write_data[7:0];
                    default: ;
                endcase
            end
        end
    end

    // reads
    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) begin
            read_data <= 16'd0;
        end else begin
            case (address)
                ADDRESS_CONTROL:       read_data <= {14'd0, cal_clock_off, 1'b0};
                ADDRESS_STATUS:        read_data <= {6'd0, state, 1'b0, climbing, train_timed_out, cal_timed_out,
                                                     train_fail, train_done, cal_fail, cal_done};
                ADDRESS_CODES:         read_data <= {1'b0, post_count, 2'd0, pre_count, 3'd0, pu_code};
                ADDRESS_CAL_TIMEOUT:   read_data <= cal_timeout;
                ADDRESS_TRAIN_TIMEOUT: read_data <= train_timeout;
                ADDRESS_REPORT_LAG:    read_data <= report_lag;
                ADDRESS_START:         read_data <= {9'd0, start_post, 2'd0, start_pre};
                ADDRESS_REPORTS:       read_data <= accepted_count;
                ADDRESS_BEST_ERRORS:   read_data <= {8'd0, best_errors};
                ADDRESS_THRESHOLD:     read_data <= {8'd0, monitor_threshold};
                ADDRESS_BEST_MONITOR:  read_data <= {8'd0, best_monitor};
                default:               read_data <= 16'd0;
            endcase
        end
    end

endmodule
