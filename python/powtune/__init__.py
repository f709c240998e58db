"""Powtune's measurements and bench scripts."""
