"""hacvar: a 24 GHz low-noise amplifier macro on IHP SG13G2 (post-processing of its benches)."""
