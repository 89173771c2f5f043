// Four-phase receiver that acknowledges and counts the pixel's ON and OFF requests.
`timescale 1ns / 1ps

module aer_rx #(
    parameter int COUNT_WIDTH = 8
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   req_on_n,
    input  logic                   req_off_n,
    output logic                   ack,
    output logic [COUNT_WIDTH-1:0] on_count,
    output logic [COUNT_WIDTH-1:0] off_count
);

  // SYNCHRONISERS
  // The request lines idle high, so the flops reset to 1 to avoid a false request after reset.
  logic [1:0] on_sync, off_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      on_sync  <= 2'b11;
      off_sync <= 2'b11;
    end else begin
      on_sync  <= {on_sync[0], req_on_n};
      off_sync <= {off_sync[0], req_off_n};
    end
  end

  logic on_request, off_request;
  assign on_request  = !on_sync[1];
  assign off_request = !off_sync[1];

  // HANDSHAKE
  typedef enum logic [1:0] {
    IDLE,
    ACKED,
    RELEASE
  } state_t;

  state_t state;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      ack       <= 1'b0;
      on_count  <= '0;
      off_count <= '0;
    end else begin
      case (state)
        IDLE:
        if (on_request || off_request) begin
          state <= ACKED;
          ack   <= 1'b1;
          if (on_request) on_count <= on_count + 1'b1;
          if (off_request) off_count <= off_count + 1'b1;
        end
        ACKED:
        if (!on_request && !off_request) begin
          state <= RELEASE;
          ack   <= 1'b0;
        end
        RELEASE: state <= IDLE;
        default: begin
          state <= IDLE;
          ack   <= 1'b0;
        end
      endcase
    end
  end

endmodule
