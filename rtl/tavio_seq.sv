// Tavio sequencer and reset synchroniser

module tavio_rstsync (
  input  logic clk,
  input  logic en,
  output logic rst_n
);

  logic stage;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      stage <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      stage <= 1'b1;
      rst_n <= stage;
    end
  end

endmodule

module tavio_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic ppm_en,
  input  logic burst,
  input  logic overrun,
  output logic arm,
  output logic div_en,
  output logic ready
);

  localparam int unsigned DIVIDER_CLOCKS = 20;
  localparam int unsigned READY_CLOCKS = 380;
  localparam int unsigned REARM_CLOCKS = 4;
  localparam int unsigned OVERRUN_CLOCKS = 100;

  typedef enum logic [2:0] {
    WAKE,
    IDLE,
    DRAIN,
    REARM,
    HOLD
  } state_t;

  state_t state;
  logic [8:0] count;
  logic [1:0] ppm_sync, burst_sync, overrun_sync;
  logic ppm_s, burst_s, overrun_s;

  // Synchronise the asynchronous inputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ppm_sync     <= 2'b00;
      burst_sync   <= 2'b00;
      overrun_sync <= 2'b00;
    end else begin
      ppm_sync     <= {ppm_sync[0], ppm_en};
      burst_sync   <= {burst_sync[0], burst};
      overrun_sync <= {overrun_sync[0], overrun};
    end
  end

  assign ppm_s     = ppm_sync[1];
  assign burst_s   = burst_sync[1];
  assign overrun_s = overrun_sync[1];

  // Step through wake-up, idle, re-arm and overrun hold
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= WAKE;
      count  <= '0;
      div_en <= 1'b0;
      ready  <= 1'b0;
      arm    <= 1'b0;
    end else begin
      case (state)
        WAKE: begin
          count <= count + 1'b1;
          if (count == DIVIDER_CLOCKS - 1)
            div_en <= 1'b1;
          if (count == READY_CLOCKS - 1) begin
            state <= IDLE;
            ready <= 1'b1;
            arm   <= 1'b1;
          end
        end

        IDLE: begin
          if (overrun_s) begin
            state <= HOLD;
            count <= '0;
            ready <= 1'b0;
            arm   <= 1'b0;
          end else if (burst_s) begin
            state <= DRAIN;
          end
        end

        DRAIN: begin
          if (overrun_s) begin
            state <= HOLD;
            count <= '0;
            ready <= 1'b0;
            arm   <= 1'b0;
          end else if (!ppm_s) begin
            state <= REARM;
            count <= '0;
            arm   <= 1'b0;
          end
        end

        REARM: begin
          count <= count + 1'b1;
          if (overrun_s) begin
            state <= HOLD;
            count <= '0;
            ready <= 1'b0;
          end else if (count == REARM_CLOCKS - 1) begin
            state <= IDLE;
            arm   <= 1'b1;
          end
        end

        HOLD: begin
          if (count != OVERRUN_CLOCKS)
            count <= count + 1'b1;
          if (count == OVERRUN_CLOCKS && !ppm_s) begin
            state <= IDLE;
            ready <= 1'b1;
            arm   <= 1'b1;
          end
        end

        default: begin
          state <= WAKE;
          count <= '0;
        end
      endcase
    end
  end

endmodule
