"""Checks that the project writes of its own, each standing in where sign-off checks nothing."""
