name = "cisla"
corners = [unclosed
