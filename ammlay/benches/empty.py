# Empty KLayout script
