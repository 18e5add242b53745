"""Bit-by-bit model of the lane: channels, pulse responses, wake envelope and eyes."""
