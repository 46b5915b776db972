"""Behavioural model of the Silvar receiver and the measurements that feed it."""
