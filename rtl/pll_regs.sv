// APB register block

module pll_regs (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        ref_d,
    input  logic        rst_n,
    output logic        run,
    output logic        adapt,
    output logic [20:0] nf,
    output logic        nf_write,
    output logic [15:0] kp,
    output logic [15:0] ki,
    output logic [4:0]  shift_bound,
    output logic [9:0]  shift_limit,
    output logic [11:0] kref,
    output logic [9:0]  window_low,
    output logic [9:0]  window_high,
    output logic [10:0] goal,
    output logic        clear_loss,

    input  logic        lock,
    input  logic        loss,
    input  logic        cal_fail,
    input  logic        headroom,
    input  logic        gear,
    input  logic [3:0]  band,
    input  logic [3:0]  state,
    input  logic [9:0]  dac,
    input  logic [15:0] monitor_count,
    input  logic [1:0]  monitor_window,
    input  logic [11:0] difference,
    input  logic [11:0] preset,
    input  logic [15:0] kp_active,
    input  logic [15:0] ki_active,
    input  logic [15:0] scale
);

    localparam logic [7:0] CTRL    = 8'h00;
    localparam logic [7:0] NF      = 8'h04;
    localparam logic [7:0] KP      = 8'h08;
    localparam logic [7:0] KI      = 8'h0C;
    localparam logic [7:0] SHIFT   = 8'h10;
    localparam logic [7:0] STATUS  = 8'h14;
    localparam logic [7:0] CLEAR   = 8'h18;
    localparam logic [7:0] MONITOR = 8'h1C;
    localparam logic [7:0] KDCO    = 8'h20;
    localparam logic [7:0] TRIM    = 8'h24;
    localparam logic [7:0] WINDOW  = 8'h28;
    localparam logic [7:0] ADAPT   = 8'h2C;
    localparam logic [7:0] GAIN    = 8'h30;
    localparam logic [7:0] SCALE   = 8'h34;

    localparam int CONTROL_BITS = 2 + 21 + 16 + 16 + 5 + 10 + 12 + 10 + 10 + 11 + 2;
    localparam int STATUS_BITS  = 4 + 4 + 10 + 16 + 2 + 12 + 12 + 16 + 16 + 16;

    localparam logic [CONTROL_BITS-1:0] CONTROL_RESET = {
        1'b0, 1'b1, 21'h0f2000, 16'd1024, 16'd16, 5'd4, 10'd512, 12'd864, 10'd188, 10'd835, 11'd40, 2'b00
    };

    // Hold the registers on the pclk side
    logic                    ctrl_run, ctrl_adapt;
    logic [20:0]             reg_nf;
    logic [15:0]             reg_kp, reg_ki;
    logic [4:0]              reg_bound;
    logic [9:0]              reg_limit;
    logic [11:0]             reg_kref;
    logic [9:0]              reg_low, reg_high;
    logic [10:0]             reg_goal;
    logic                    refused;
    logic                    nf_flag, clear_flag, pending;

    logic                    access, write_access, valid, allowed;
    logic                    write_nf, write_clear;
    logic [31:0]             read_word;

    logic [CONTROL_BITS-1:0] control_word, control_held, control_ref;
    logic                    request, request_meta, request_sync, request_seen;
    logic                    answer_meta, answer_sync;
    logic                    busy;

    logic [STATUS_BITS-1:0]  status_ref, status_word, status_pclk;
    logic                    status_request, status_meta, status_sync, status_seen;
    logic                    status_answer_meta, status_answer_sync;
    logic [4:0]              flags_meta, flags_sync;

    logic [20:0]             nf_value;
    logic [15:0]             gain_value;
    logic [11:0]             kref_value;
    logic [9:0]              low_value, high_value;
    logic [10:0]             goal_value;
    logic [3:0]              band_word, state_word;
    logic [9:0]              dac_word;
    logic [15:0]             monitor_word;
    logic [1:0]              window_word;
    logic [11:0]             difference_word, preset_word;
    logic [15:0]             kp_word, ki_word, scale_word;

    assign access       = psel && penable;
    assign write_access = access && pwrite;
    assign nf_value     = pwdata[20:0];
    assign gain_value   = pwdata[15:0];
    assign kref_value   = pwdata[11:0];
    assign low_value    = pwdata[9:0];
    assign high_value   = pwdata[25:16];
    assign goal_value   = pwdata[10:0];

    // Check the address and the value of a write
    always_comb begin
        valid   = 1'b1;
        allowed = 1'b1;
        case (paddr)
            CTRL, SHIFT, CLEAR: ;
            NF:     allowed = nf_value >= 21'h0c0000 && nf_value <= 21'h100000;
            KP, KI: allowed = gain_value != 16'd0;
            TRIM:   allowed = kref_value != 12'd0;
            WINDOW: allowed = low_value < high_value;
            ADAPT:  allowed = goal_value != 11'd0;
            STATUS, MONITOR, KDCO, GAIN, SCALE: allowed = 1'b0;
            default: begin
                valid   = 1'b0;
                allowed = 1'b0;
            end
        endcase
    end

    assign pready      = 1'b1;
    assign pslverr     = access && (pwrite ? !allowed : !valid);
    assign write_nf    = write_access && allowed && paddr == NF;
    assign write_clear = write_access && allowed && paddr == CLEAR;

    // Write the registers
    // A refused write changes nothing but the refused bit, so the loop keeps running as it was.
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            {ctrl_run, ctrl_adapt, reg_nf, reg_kp, reg_ki, reg_bound, reg_limit, reg_kref, reg_low, reg_high,
             reg_goal} <= CONTROL_RESET[CONTROL_BITS-1:2];
            refused <= 1'b0;
        end else if (write_access) begin
            if (!allowed) begin
                refused <= 1'b1;
            end else begin
                case (paddr)
                    CTRL:   {ctrl_adapt, ctrl_run} <= pwdata[1:0];
                    NF:     reg_nf <= nf_value;
                    KP:     reg_kp <= pwdata[15:0];
                    KI:     reg_ki <= pwdata[15:0];
                    SHIFT:  {reg_limit, reg_bound} <= {pwdata[25:16], pwdata[4:0]};
                    TRIM:   reg_kref <= pwdata[11:0];
                    WINDOW: {reg_high, reg_low} <= {pwdata[25:16], pwdata[9:0]};
                    ADAPT:  reg_goal <= pwdata[10:0];
                    CLEAR:  if (pwdata[5]) refused <= 1'b0;
                    default: ;
                endcase
            end
        end
    end

    // Send the controls to ref_d by a toggle handshake
    // The held word does not move until the acknowledge returns, so ref_d always takes a settled word.
    assign control_word = {ctrl_run, ctrl_adapt, reg_nf, reg_kp, reg_ki, reg_bound, reg_limit, reg_kref, reg_low,
                           reg_high, reg_goal, nf_flag, clear_flag};
    assign busy         = request != answer_sync;

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            control_held <= CONTROL_RESET;
            request      <= 1'b0;
            pending      <= 1'b0;
            nf_flag      <= 1'b0;
            clear_flag   <= 1'b0;
            answer_meta  <= 1'b0;
            answer_sync  <= 1'b0;
        end else begin
            answer_meta <= request_seen;
            answer_sync <= answer_meta;
            if (pending && !busy) begin
                control_held <= control_word;
                request      <= !request;
                pending      <= 1'b0;
                nf_flag      <= 1'b0;
                clear_flag   <= 1'b0;
            end
            if (write_access && allowed && paddr != CLEAR) begin
                pending <= 1'b1;
            end
            if (write_nf)
                nf_flag <= 1'b1;
            if (write_clear && pwdata[1]) begin
                pending    <= 1'b1;
                clear_flag <= 1'b1;
            end
        end
    end

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
            request_seen <= 1'b0;
            control_ref  <= CONTROL_RESET;
        end else begin
            request_meta <= request;
            request_sync <= request_meta;
            request_seen <= request_sync;
            if (request_sync != request_seen)
                control_ref <= control_held;
            else
                control_ref[1:0] <= 2'b00;
        end
    end

    assign {run, adapt, nf, kp, ki, shift_bound, shift_limit, kref, window_low, window_high, goal, nf_write,
            clear_loss} = control_ref;

    // Return the status word to pclk by the same handshake
    assign status_ref = {band, state, dac, monitor_count, monitor_window, difference, preset, kp_active, ki_active,
                         scale};

    always_ff @(posedge ref_d or negedge rst_n) begin
        if (!rst_n) begin
            status_word        <= '0;
            status_request     <= 1'b0;
            status_answer_meta <= 1'b0;
            status_answer_sync <= 1'b0;
        end else begin
            status_answer_meta <= status_seen;
            status_answer_sync <= status_answer_meta;
            if (status_request == status_answer_sync) begin
                status_word    <= status_ref;
                status_request <= !status_request;
            end
        end
    end

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            status_meta <= 1'b0;
            status_sync <= 1'b0;
            status_seen <= 1'b0;
            status_pclk <= '0;
            flags_meta  <= '0;
            flags_sync  <= '0;
        end else begin
            status_meta <= status_request;
            status_sync <= status_meta;
            status_seen <= status_sync;
            if (status_sync != status_seen)
                status_pclk <= status_word;
            flags_meta <= {gear, headroom, cal_fail, loss, lock};
            flags_sync <= flags_meta;
        end
    end

    assign {band_word, state_word, dac_word, monitor_word, window_word, difference_word, preset_word, kp_word, ki_word,
            scale_word} = status_pclk;

    // Read back
    always_comb begin
        case (paddr)
            CTRL:    read_word = {30'd0, ctrl_adapt, ctrl_run};
            NF:      read_word = {11'd0, reg_nf};
            KP:      read_word = {16'd0, reg_kp};
            KI:      read_word = {16'd0, reg_ki};
            SHIFT:   read_word = {6'd0, reg_limit, 11'd0, reg_bound};
            STATUS:  read_word = {6'd0, dac_word, state_word, band_word, 2'b00, refused, flags_sync};
            MONITOR: read_word = {14'd0, window_word, monitor_word};
            KDCO:    read_word = {4'd0, preset_word, 4'd0, difference_word};
            TRIM:    read_word = {20'd0, reg_kref};
            WINDOW:  read_word = {6'd0, reg_high, 6'd0, reg_low};
            ADAPT:   read_word = {21'd0, reg_goal};
            GAIN:    read_word = {ki_word, kp_word};
            SCALE:   read_word = {16'd0, scale_word};
            default: read_word = 32'd0;
        endcase
    end

    assign prdata = (psel && !pwrite) ? read_word : 32'd0;

endmodule
