"""pavdrive: measurement, far-end fitting and model code for the VCSEL driver lane."""
