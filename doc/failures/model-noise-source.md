# Reset-on noise run aborted

The first reset-on deck stopped at its .noise line with "Noise input source vreset has no AC value", so the bench had no integrated noise and failed. ngspice needs an AC value on the input source of a noise analysis even when only the output noise is used. The reset drain source is now written as `dc {vrst} ac 0`.
