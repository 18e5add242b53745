// Lane states and fault causes, as read in LANE_STATUS
localparam logic [2:0] LANE_OFF = 3'd0, LANE_WAITING = 3'd1, LANE_CALIBRATED = 3'd2,
                       LANE_READY = 3'd3, LANE_FAULT = 3'd4;

localparam logic [3:0] CAUSE_NONE           = 4'd0,
                       CAUSE_EVEN_SATURATED = 4'd1,
                       CAUSE_ODD_SATURATED  = 4'd2,
                       CAUSE_CAL_TIMEOUT    = 4'd3,
                       CAUSE_DISABLED       = 4'd4,
                       CAUSE_NO_EVEN_EYE    = 4'd5,
                       CAUSE_NO_ODD_EYE     = 4'd6,
                       CAUSE_NO_BOUNDARY    = 4'd7,
                       CAUSE_TRAIN_TIMEOUT  = 4'd8;
