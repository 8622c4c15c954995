"""AGC macro measurements and loop model"""
