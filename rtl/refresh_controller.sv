// Refresh controller for the mesogc macro

module refresh_controller #(
    parameter int ROWS = 16,
    // The worst wait of a due row, with a 5 ns clock and one refresh taking
    // three cycles (fast read, capture of DOUT into DIN, write-back):
    //   a user low-power read taken on the edge at which the row falls due
    //   keeps the macro idle for 2 more edges, then all 16 rows are refreshed
    //   in turn, the waiting row last: 2 + 16 x 3 = 50 edges to its write-back.
    // The interval between two restores is at most TRIGGER_AGE + 50 cycles,
    // 3,950 cycles or 19.75 us, under the 20 us (4,000 cycles) allowed.
    parameter int TRIGGER_AGE = 3900,
    // A stored '1' loses about 10 uV a read of its own row at fast_hot (7.4 uV
    // in the macro's read-disturb bench, 10.2 uV in the model's cell run), so
    // 256 reads between restores cost it under 3 mV. The refresh read is one
    // of them.
    parameter int READ_LIMIT = 256
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        user_ren,
    input  logic        user_wen,
    input  logic        user_lp,
    input  logic [3:0]  user_addr,
    input  logic [15:0] user_din,
    output logic        user_stall,
    output logic [15:0] user_dout,
    output logic        user_valid,

    output logic [3:0]  ADDR,
    output logic        REN,
    output logic        WEN,
    output logic        LP,
    output logic [15:0] DIN,
    input  logic [15:0] DOUT
);

    localparam int AGE_BITS = 12;
    localparam int COUNT_BITS = $clog2(READ_LIMIT + 1);
    localparam logic [AGE_BITS-1:0] AGE_MAX = '1;

    typedef enum logic [1:0] {
        IDLE    = 2'd0,
        READ    = 2'd1,
        CAPTURE = 2'd2
    } phase_t;

    // Row state
    logic [AGE_BITS-1:0]   age   [ROWS];
    logic [COUNT_BITS-1:0] reads [ROWS];
    logic [ROWS-1:0]       due;

    // Sequencing
    phase_t     phase;
    logic [1:0] lp_wait;
    logic [3:0] refresh_row;
    logic [3:0] capture;

    // Next state
    phase_t          phase_next;
    logic [1:0]      lp_wait_next;
    logic [3:0]      refresh_row_next;
    logic [3:0]      capture_next;
    logic [ROWS-1:0] due_next;
    logic [ROWS-1:0] restore;
    logic [ROWS-1:0] read_row;
    logic            take_user;
    logic            start_refresh;
    logic [3:0]      due_row;

    // Flag rows whose age or read count calls for a refresh
    always_comb begin
        for (int row = 0; row < ROWS; row++)
            due[row] = (age[row] >= AGE_BITS'(TRIGGER_AGE))
                    || (reads[row] >= COUNT_BITS'(READ_LIMIT - 1));
    end

    // Pick the lowest due row
    always_comb begin
        due_row = '0;
        for (int row = ROWS - 1; row >= 0; row--)
            if (due[row]) due_row = 4'(row);
    end

    // Decide what the macro does on the next edge
    always_comb begin
        phase_next       = phase;
        lp_wait_next     = lp_wait;
        refresh_row_next = refresh_row;
        capture_next     = capture >> 1;
        take_user        = 1'b0;
        start_refresh    = 1'b0;
        restore          = '0;
        read_row         = '0;

        if (lp_wait != 2'd0) begin
            lp_wait_next = lp_wait - 2'd1;
        end else if (phase == READ) begin
            phase_next = CAPTURE;
        end else if (phase == CAPTURE) begin
            phase_next = IDLE;
            restore[refresh_row] = 1'b1;
        end else if (|due) begin
            start_refresh    = 1'b1;
            phase_next       = READ;
            refresh_row_next = due_row;
        end else if (!user_stall && (user_ren || user_wen)) begin
            take_user = 1'b1;
            if (user_ren) begin
                read_row[user_addr] = 1'b1;
                if (user_lp) begin
                    lp_wait_next = 2'd2;
                    capture_next[3] = 1'b1;
                end else begin
                    capture_next[1] = 1'b1;
                end
            end else begin
                restore[user_addr] = 1'b1;
            end
        end
    end

    // Look one edge ahead so that the stall is a flop
    always_comb begin
        for (int row = 0; row < ROWS; row++)
            due_next[row] = !restore[row]
                && ((age[row] >= AGE_BITS'(TRIGGER_AGE - 1))
                    || (reads[row] >= COUNT_BITS'(READ_LIMIT - 1))
                    || (read_row[row] && reads[row] >= COUNT_BITS'(READ_LIMIT - 2)));
    end

    // Age and read count of every row
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int row = 0; row < ROWS; row++) begin
                age[row]   <= '0;
                reads[row] <= '0;
            end
        end else begin
            for (int row = 0; row < ROWS; row++) begin
                if (restore[row]) begin
                    age[row]   <= '0;
                    reads[row] <= '0;
                end else begin
                    if (age[row] != AGE_MAX) age[row] <= age[row] + AGE_BITS'(1);
                    if (read_row[row]) reads[row] <= reads[row] + COUNT_BITS'(1);
                end
            end
        end
    end

    // Sequencer and user handshake
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            lp_wait     <= 2'd0;
            refresh_row <= '0;
            capture     <= '0;
            user_stall  <= 1'b0;
        end else begin
            phase       <= phase_next;
            lp_wait     <= lp_wait_next;
            refresh_row <= refresh_row_next;
            capture     <= capture_next;
            user_stall  <= (lp_wait_next != 2'd0) || (phase_next != IDLE) || (|due_next);
        end
    end

    // Macro port
    // DOUT is taken into DIN on the idle edge after a refresh read and written
    // back on the next edge, because DOUT settles 3.9 ns after CLK at slow_cold.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ADDR <= '0;
            REN  <= 1'b0;
            WEN  <= 1'b0;
            LP   <= 1'b0;
            DIN  <= '0;
        end else begin
            REN <= 1'b0;
            WEN <= 1'b0;
            LP  <= 1'b0;
            if (start_refresh) begin
                ADDR <= due_row;
                REN  <= 1'b1;
            end else if (phase == CAPTURE) begin
                WEN <= 1'b1;
                DIN <= DOUT;
            end else if (take_user) begin
                ADDR <= user_addr;
                if (user_ren) begin
                    REN <= 1'b1;
                    LP  <= user_lp;
                end else begin
                    WEN <= 1'b1;
                    DIN <= user_din;
                end
            end
        end
    end

    // User read data
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            user_dout  <= '0;
            user_valid <= 1'b0;
        end else begin
            user_valid <= capture[0];
            if (capture[0]) user_dout <= DOUT;
        end
    end

endmodule
