[[spec]
name = "tap_error"
