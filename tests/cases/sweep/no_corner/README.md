A sweep folder without the corner tt.
