"""shuquad: measurements, model and production trim of the 50 kHz quadrature oscillator macro"""
