"""Run the biquad benches (ideal reference and transistor level) and reduce them to figures."""
