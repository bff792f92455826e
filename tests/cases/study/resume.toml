# ------------------------------------------------------------------------------
# tests/cases/study/resume.toml  One cell at one corner, stopped and resumed
# ------------------------------------------------------------------------------

name    = "resume"
cells   = ["sg13g2_IOPadIn"]
corners = ["tt_1p20V_3p30V_m40C"]
