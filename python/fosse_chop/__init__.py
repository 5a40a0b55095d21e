"""Measurement code of the fosse-chop benches."""
