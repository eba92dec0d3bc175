# configuration of the datasheet test case: no rows of its own
name = "pavdrive"
