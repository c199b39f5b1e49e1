* Stand-in model library for the mismatch hand calculation
