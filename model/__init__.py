"""tristage_rx's Python model: noise, bandwidth, offset and ISI from block runs at one corner."""
